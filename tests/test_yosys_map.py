# ------------------------------------------------------------------------
# test_yosys_map.py  Yosys maps a design onto the written Liberty
# ------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fanload import kit, liberty
from fanload.model import Arc, ArcTables, CellResult, CellView, FanloadError, PgPin, Pin, Table

pytestmark = pytest.mark.tools

CASES    = Path(__file__).parent / "cases"
BUILT    = kit.ROOT / "build" / "lib"
CORNER   = "tt_025C_1v80"
KAPWR    = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
LATCH    = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
ABC_MISS = ("miss: abc's &nf mapper crashes on a library without an inverter "
            "(ERROR: ABC failed with status B; yosys-abc exits 139)")

SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
LOADS = [0.0005, 0.0013, 0.0035, 0.0091, 0.0239, 0.0627, 0.1648]


class AbcCrash(AssertionError):
    """ABC stopped before it returned a mapped netlist."""


class UnmappedStorage(AssertionError):
    """dfflibmap left a flop or latch with no library cell."""


# ------------------------------------------------------------------------
# Mapping flow
# ------------------------------------------------------------------------

def mapped_cells(library: Path, design: Path, top: str, folder: Path) -> dict[str, str]:
    """Instance name to cell type after the mapping flow."""
    if not library.is_file():
        raise FanloadError(f"Liberty file not found: {library} (built by make lib)")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise FanloadError("yosys not found on PATH")

    netlist = folder / f"{top}.json"
    script = folder / f"{top}.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {library}",
        f"read_verilog {design}",
        f"synth -top {top}",
        f"dfflibmap -liberty {library}",
        f"abc -liberty {library}",
        "opt_clean",
        f"stat -liberty {library}",
        f"write_json {netlist}",
    ]) + "\n")

    done = subprocess.run([yosys, "-q", "-s", str(script)], capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    if "ABC failed" in output:
        raise AbcCrash(output.strip().splitlines()[-1])
    if "cannot be legalized" in output:
        raise UnmappedStorage(output.strip().splitlines()[-1])
    assert done.returncode == 0, output

    cells = json.loads(netlist.read_text())["modules"][top]["cells"]
    return {name: cell["type"] for name, cell in cells.items()}


def check_mapping(library: Path, folder: Path) -> None:
    cells = mapped_cells(library, CASES / "iso_design.v", "iso_design", folder)
    offered = set(re.findall(r'^\s*cell \("([^"]+)"\)', library.read_text(), re.M))

    generic = sorted(kind for kind in cells.values() if kind.startswith("$"))
    assert not generic, f"generic cells left: {generic}"
    assert set(cells.values()) <= offered
    assert cells.get("keep") == KAPWR


# ------------------------------------------------------------------------
# Library written for the test
# ------------------------------------------------------------------------

def surface(base, per_slew, per_load):
    return Table(list(SLEWS), list(LOADS),
                 [[base + per_slew * slew + per_load * load + 0.1 * slew * load for load in LOADS] for slew in SLEWS])


def result(cell, inputs, function, power="VPWR", isolation=None):
    isolation = isolation or {}
    pins = {name: Pin(name, "input", power, "VGND", isolation.get(name, "")) for name in inputs}
    pins["X"] = Pin("X", "output", power, "VGND", power_down_function=f"(!{power}+VGND)")
    pg_pins = {"VGND": PgPin("VGND", "primary_ground"), "VNB": PgPin("VNB", "pwell"),
               "VPB": PgPin("VPB", "nwell"), "VPWR": PgPin("VPWR", "primary_power", used=power == "VPWR")}
    if power != "VPWR":
        pg_pins[power] = PgPin(power, "backup_power")
    sense = "negative_unate" if function.startswith("(!") else "positive_unate"
    arcs = [Arc("X", name, "combinational", sense, "") for name in inputs]
    view = CellView(cell, list(inputs), ["X"], pins, pg_pins, {"X": function}, {}, arcs,
                    is_isolation=bool(isolation), always_on=power != "VPWR")

    tables = [ArcTables(arc, cell_rise=surface(0.05 + 0.01 * k, 0.10, 6.0),
                        cell_fall=surface(0.04 + 0.01 * k, 0.12, 4.5),
                        rise_transition=surface(0.02, 0.03, 9.0 + k),
                        fall_transition=surface(0.03, 0.04, 4.4 + k))
              for k, arc in enumerate(arcs)]
    return CellResult(view, CORNER, 6.256, {name: (0.0015, 0.0014) for name in inputs}, [("", 0.002)],
                      {name: 1.5 for name in inputs} | {"X": 1.5}, {"X": LOADS[-1]}, tables)


def lpflow_results():
    return [result("sky130_fd_sc_hd__lpflow_inputiso1p_1", ["A", "SLEEP"], "(A) | (SLEEP)",
                   isolation={"A": "data", "SLEEP": "enable"}),
            result("sky130_fd_sc_hd__lpflow_inputiso0n_1", ["A", "SLEEP_B"], "(A&SLEEP_B)",
                   isolation={"A": "data", "SLEEP_B": "enable"}),
            result(KAPWR, ["A"], "(A)", power="KAPWR")]


# ------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------

def test_maps_with_built_corner_libraries(tmp_path):
    libraries = sorted(BUILT.glob("*.lib"))
    if BUILT / f"{CORNER}.lib" not in libraries:
        raise FanloadError(f"corner library {BUILT / f'{CORNER}.lib'} not found; make lib builds it")
    for library in libraries:
        check_mapping(library, tmp_path)


@pytest.mark.xfail(strict=True, raises=AbcCrash, reason=ABC_MISS)
def test_maps_with_written_lpflow_library(tmp_path):
    library = liberty.write(lpflow_results(), CORNER, tmp_path / "lib")[-1]
    check_mapping(library, tmp_path)


def test_maps_when_the_library_has_an_inverter(tmp_path):
    cells = lpflow_results() + [result("sky130_fd_sc_hd__nokit_inv_1", ["A"], "(!A)")]
    library = liberty.write(cells, CORNER, tmp_path / "lib")[-1]
    check_mapping(library, tmp_path)


def test_latch_maps_to_inputisolatch(tmp_path):
    cells = mapped_cells(BUILT / f"{CORNER}.lib", CASES / "latch_design.v", "latch_design", tmp_path)

    generic = sorted(kind for kind in cells.values() if kind.startswith("$"))
    assert not generic, f"generic cells left: {generic}"
    assert list(cells.values()).count(LATCH) == 1, cells


def test_unmapped_flop_fails(tmp_path):
    cells = lpflow_results() + [result("sky130_fd_sc_hd__nokit_inv_1", ["A"], "(!A)")]
    library = liberty.write(cells, CORNER, tmp_path / "lib")[-1]
    with pytest.raises(AssertionError, match="_DFF_P_"):
        mapped_cells(library, CASES / "flop_design.v", "flop_design", tmp_path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(FanloadError, match="nokit.lib"):
        mapped_cells(tmp_path / "nokit.lib", CASES / "iso_design.v", "iso_design", tmp_path)
