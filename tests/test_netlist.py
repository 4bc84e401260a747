# ------------------------------------------------------------------------
# test_netlist.py  SPICE subcircuit reader
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from fanload import kit, netlist
from fanload.model import FanloadError

CASES  = Path(__file__).parent / "cases"
FAULTS = CASES / "netlist_faults.spice"


# ------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------

def test_kit_cell_by_short_and_full_name():
    short = netlist.read_cell("lpflow_inputiso1p_1")
    full = netlist.read_cell("sky130_fd_sc_hd__lpflow_inputiso1p_1")
    assert short.name == full.name == "sky130_fd_sc_hd__lpflow_inputiso1p_1"
    assert short.ports == ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert [device.name for device in short.devices] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert short.path == str(kit.spice_netlist())


def test_kit_device_fields_and_line():
    cell = netlist.read_cell("lpflow_inputiso1p_1")
    first, last = cell.devices[0], cell.devices[-1]
    assert (first.kind, first.drain, first.gate, first.source, first.body) == ("pfet", "a_150_297#", "SLEEP", "VPWR", "VPB")
    assert first.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert first.width == 0.42 and first.length == 0.15
    assert last.width == 1.0
    lines = kit.spice_netlist().read_text().splitlines()
    assert lines[first.line - 1].startswith("X0 a_150_297# SLEEP VPWR")
    assert cell.text.startswith(".subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 ")
    assert cell.text.rstrip().endswith(".ends")


def test_kit_cell_unknown_names_cell_and_file():
    with pytest.raises(FanloadError, match=r"sky130_fd_sc_hd__nokit_cell not found in .*sky130_fd_sc_hd\.spice"):
        netlist.read_cell("sky130_fd_sc_hd__nokit_cell")


def test_missing_file_names_path(tmp_path):
    missing = tmp_path / "absent.spice"
    with pytest.raises(FanloadError, match="absent.spice"):
        netlist.read_cell("lpflow_inputiso1p_1", missing)


# ------------------------------------------------------------------------
# Syntax
# ------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("420000u", 0.42),
    ("1e+06u",  1.0),
    ("150000u", 0.15),
    ("0.42",    0.42),
    ("1.5k",    1500.0),
    ("2MEG",    2e6),
    ("3f",      3e-15),
])
def test_spice_number(text, value):
    assert netlist.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["15O000u", "1e+06uu", "", "w", "1..2"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        netlist.spice_number(text)


def test_continuation_and_comments():
    cell = netlist.read_cell("continued", CASES / "continued.spice")
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    pull_up, pull_down = cell.devices
    assert (pull_up.model, pull_up.width, pull_up.length, pull_up.line) == ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 8)
    assert (pull_down.width, pull_down.length, pull_down.line) == (0.65, 0.15, 12)


# ------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------

@pytest.mark.parametrize("cell, line, text", [
    ("bad_value",     7,  "l=15O000u"),
    ("bad_element",   12, "R0 Y VGND 1k"),
    ("bad_terminals", 17, "3 terminals"),
    ("bad_model",     22, "sky130_fd_pr__res_generic_po"),
    ("no_ends",       25, "no .ends"),
])
def test_garbled_line_fails_with_line(cell, line, text):
    with pytest.raises(FanloadError) as error:
        netlist.read_cell(cell, FAULTS)
    assert f"netlist_faults.spice:{line}:" in str(error.value)
    assert text in str(error.value)


def test_missing_subckt_in_case_file():
    with pytest.raises(FanloadError, match=r"sky130_fd_sc_hd__nokit_cell not found in .*netlist_faults\.spice"):
        netlist.read_cell("nokit_cell", FAULTS)
