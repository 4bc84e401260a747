# ------------------------------------------------------------------------
# test_cli.py  Command-line exit codes and output
# ------------------------------------------------------------------------

import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fanload import ceff, cli, kit
from fanload.model import FanloadError, Table


def test_unknown_cell_exits_2_naming_it(capsys):
    assert cli.main(["discover", "sky130_fd_sc_hd__nokit_cell"]) == 2
    assert "sky130_fd_sc_hd__nokit_cell" in capsys.readouterr().err


def test_name_of_another_library_keeps_its_prefix(capsys):
    assert kit.full_name("lpflow_inputiso1p_1") == "sky130_fd_sc_hd__lpflow_inputiso1p_1"
    assert kit.full_name("nokit_fd_sc_hd__inv_1") == "nokit_fd_sc_hd__inv_1"
    assert cli.main(["discover", "nokit_fd_sc_hd__inv_1"]) == 2
    assert "error: cell nokit_fd_sc_hd__inv_1 not found in " in capsys.readouterr().err


def test_unknown_corner_exits_2(capsys):
    assert cli.main(["lib", "--corner", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_verify_without_written_library_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["verify", "--cell", "lpflow_clkbufkapwr_2"]) == 2
    assert "no written file of sky130_fd_sc_hd__lpflow_clkbufkapwr_2" in capsys.readouterr().err


@pytest.mark.parametrize("command", [["discover", "lpflow_inputiso1p_1"], ["compare"], ["confirm"], ["drive"],
                                     ["ceff"], ["lib"], ["verify"]])
@pytest.mark.parametrize("count, message", [("0", "0 is below 1"), ("-3", "-3 is below 1"),
                                            ("x", "'x' is not a whole number")])
def test_jobs_below_one_or_garbled_exits_2(command, count, message, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.parser().parse_args(command + ["--jobs", count])
    assert stop.value.code == 2
    assert f"argument --jobs: {message}" in capsys.readouterr().err


@pytest.mark.parametrize("command, says", [("ceff", "Exit 1 when the model fails"),
                                           ("ring", "Exit 1 when a predicted period misses"),
                                           ("ring", "taken out of the corner library"),
                                           ("discover", "without the library's prefix")])
def test_help_says_exits_and_names(command, says, capsys):
    with pytest.raises(SystemExit):
        cli.main([command, "--help"])
    assert says in " ".join(capsys.readouterr().out.split())


def test_jobs_count_parses():
    assert cli.parser().parse_args(["lib", "--jobs", "2"]).jobs == 2
    assert cli.parser().parse_args(["lib"]).jobs is None


# ------------------------------------------------------------------------
# Times and capacitances
# ------------------------------------------------------------------------

@pytest.mark.parametrize("text, ns", [("0.03", 0.03), ("30p", 0.03), ("1.5n", 1.5), (" 2 ", 2.0)])
def test_time_is_bare_ns_or_a_spice_number(text, ns):
    assert cli.time_option(text, "--transition") == pytest.approx(ns)


@pytest.mark.parametrize("text, ff", [("5", 5.0), ("5f", 5.0), ("0.01p", 10.0), ("2e-15", 2e-15)])
def test_capacitance_is_bare_fF_or_a_spice_number(text, ff):
    assert cli.capacitance_option(text, "--load") == pytest.approx(ff)


@pytest.mark.parametrize("text, message", [("30q", "unknown suffix 'q'"), ("x", "is not a number"),
                                           ("", "is not a number"), ("0", "positive"), ("-1p", "positive"),
                                           ("1e999", "positive")])
def test_garbled_or_not_positive_value_fails(text, message):
    for parse in (cli.time_option, cli.capacitance_option):
        with pytest.raises(FanloadError, match=message):
            parse(text, "--option")


# ------------------------------------------------------------------------
# Limits of a ceff point
# ------------------------------------------------------------------------

WRITTEN = Table([0.01, 0.2, 1.5], [0.0005, 0.01, 0.16], [])        # largest load 160 fF


@pytest.fixture
def one_written_arc(monkeypatch):
    """fanload ceff on one arc edge with the table WRITTEN, whose points are collected instead of run."""
    points = []
    spec = SimpleNamespace(label="nokit_inv_1 A->Y fall", delay=WRITTEN, loads=[])

    def evaluate(specs, jobs):
        points.extend(load for item in specs for load in item.loads)
        return []

    monkeypatch.setattr(ceff, "specs_for", lambda *arguments, **keywords: [spec])
    monkeypatch.setattr(ceff, "evaluate", evaluate)
    return points


@pytest.mark.parametrize("pi, transition, status, message", [
    ("5,2,25", "1.5", 0, None),
    ("5,2,25", "1.51", 2, "outside the written table's transitions, 0.01 to 1.5 ns"),
    ("5,2,25", "10p", 0, None),
    ("5,2,25", "9.9p", 2, "outside the written table's transitions"),
    ("100,0,216", "0.2", 0, None),
    ("100,0,224", "0.2", 2, "holds 324 fF, more than 2 times the written table's largest load of 160 fF"),
    ("0,99,100", "0.2", 0, None),
    ("0,101,100", "0.2", 2, "R x (C1 + C2) is 10.1 ns, past 10 ns"),
    ("1e6,5,60", "0.2", 2, "more than 2 times"),
    ("5,2,25", "30q", 2, "--transition: '30q' has the unknown suffix 'q'"),
])
def test_ceff_point_past_a_limit_exits_2(one_written_arc, pi, transition, status, message, capsys):
    arguments = ["ceff", "nokit_inv_1", "--arc", "A:Y", "--pi", pi, "--edge", "fall", "--transition", transition]
    assert cli.main(arguments) == status
    if message is None:
        assert len(one_written_arc) == 1
    else:
        assert not one_written_arc
        assert message in capsys.readouterr().err


def test_ceff_point_takes_the_first_transition_without_one(one_written_arc):
    assert cli.main(["ceff", "nokit_inv_1", "--arc", "A:Y", "--pi", "5,2,25"]) == 0
    assert one_written_arc == [ceff.Load(0.01, ceff.Pi(5.0, 2.0, 25.0))]


def test_loads_of_the_sweep_and_the_shields_are_within_the_limits():
    # inputiso0n_1 has the least largest load of the written tables, 158 fF
    spec = SimpleNamespace(label="nokit_inv_1 A->Y fall", delay=Table([0.01, 1.5], [0.0005, 0.158396], []))
    others = [ceff.Pi(2.0, 5.0, 60.0), ceff.Pi(1.0, 8.0, 40.0), ceff.Pi(10.0, 10.0, 90.0)]     # shields, 10 kohm
    for pi in ceff.sweep_loads() + others:
        cli.point_limits(spec, 1.5, pi)


@pytest.mark.ngspice
def test_discover_json_of_kapwr_buffer(capsys):
    assert cli.main(["discover", "lpflow_clkbufkapwr_2", "--json"]) == 0
    view = json.loads(capsys.readouterr().out)
    assert view["functions"] == {"X": "(A)"}
    assert view["always_on"] is True
    assert view["pg_pins"]["KAPWR"]["pg_type"] == "backup_power"
    assert view["pg_pins"]["VPWR"]["used"] is False and view["pg_pins"]["VPWR"]["note"]
    assert [(arc["related_pin"], arc["timing_sense"]) for arc in view["arcs"]] == [("A", "positive_unate")]


# ------------------------------------------------------------------------
# discover and compare on the kit
# ------------------------------------------------------------------------

DOCS = Path(__file__).resolve().parent.parent / "doc"
CASES = Path(__file__).parent / "cases"


@pytest.mark.ngspice
@pytest.mark.parametrize("name", kit.compare_cells())
def test_discover_every_compared_cell(name, capsys):
    assert cli.main(["discover", name]) == 0
    assert f"cell {name}" in capsys.readouterr().out


@pytest.mark.ngspice
def test_discover_lists_latch_arcs(capsys):
    assert cli.main(["discover", "lpflow_inputisolatch_1"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    for row in (["Q", "D", "combinational", "positive_unate", "(SLEEP_B)"],
                ["Q", "SLEEP_B", "rising_edge", "non_unate", "-"],
                ["D", "SLEEP_B", "setup_falling", "-", "-"],
                ["D", "SLEEP_B", "hold_falling", "-", "-"],
                ["SLEEP_B", "SLEEP_B", "min_pulse_width", "-", "-", "high", "pulse,", "related_output_pin", "Q"]):
        assert row in rows


@pytest.mark.ngspice
def test_discover_with_a_finding_exits_1(capsys):
    assert cli.main(["discover", "nwell_on_nfet", "--netlist", str(CASES / "pg_misuse.spice")]) == 1
    assert "finding: VPB (nwell) is on the body of nfet XN0" in capsys.readouterr().out


@pytest.mark.ngspice
@pytest.mark.parametrize("name, status", [
    ("lpflow_inputiso1p_1", 0),
    ("lpflow_clkinvkapwr_1", 1),
    ("nokit_inv_1", 2),
])
def test_compare_exit_status(name, status, capsys):
    assert cli.main(["compare", name]) == status


@pytest.mark.ngspice
@pytest.mark.parametrize("command, name, status", [("compare", "findings.rst", 1), ("confirm", "confirm.rst", 0),
                                                   ("drive", "drive.rst", 0)])
def test_generated_document_is_current(command, name, status, tmp_path):
    document = DOCS / name
    first = document.read_text().splitlines()[0]
    assert first == f".. Generated by fanload {command} --rst doc/{document.name}; do not edit."
    written = tmp_path / document.name
    assert cli.main([command, "--rst", str(written)]) == status
    fresh = written.read_text().replace(f"--rst {written}", f"--rst doc/{document.name}")
    assert fresh == document.read_text()


@pytest.mark.ngspice
@pytest.mark.parametrize("command", ["ring", "paths"])
def test_document_built_by_make_check_is_current(command):
    document = DOCS / f"{command}.rst"
    first = f".. Generated by fanload {command} --rst doc/{command}.rst; do not edit."
    assert document.read_text().splitlines()[0] == first
    built = DOCS.parent / "build" / f"{command}.rst"
    if not built.is_file():
        pytest.fail(f"build/{command}.rst not found; make check writes it with fanload {command} before this test")
    fresh = built.read_text().replace(f"--rst build/{command}.rst", f"--rst doc/{command}.rst")
    assert fresh == document.read_text()


def test_ceff_document_names_the_tree_s_sources():
    # make ceff runs the whole sweep again whenever a Ceff source or deck changes
    text = (DOCS / "ceff.rst").read_text()
    assert text.splitlines()[0] == ".. Generated by fanload ceff --sweep --sta --rst doc/ceff.rst; do not edit."
    named = re.findall(r"SHA-256 ``([0-9a-f]{64})``", text)
    assert named == [ceff.sources_digest()], "doc/ceff.rst was made from other Ceff sources; run make ceff"


def test_sources_digest_follows_every_ceff_file(tmp_path):
    import shutil

    root = DOCS.parent
    names = [path.relative_to(root) for path in ceff.sweep.source_files(root)]
    wanted = ["fanload/switch.py", "fanload/ceff/solve.py", "fanload/decks/csm_op.sp", "fanload/verify.py",
              "fanload/netlist.lark", "lib/tt_025C_1v80/sky130_fd_sc_hd__lpflow_isobufsrc_4.lib"]
    assert {Path(name) for name in wanted} <= set(names)
    assert Path("fanload/cli.py") not in names and Path("fanload/decks/arc.sp") not in names
    for name in names + [Path("fanload.toml")]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, tmp_path / name)
    assert ceff.sources_digest(tmp_path) == ceff.sources_digest(root)
    for name in ("fanload/decks/csm_ac_point.sp", "fanload/switch.py", "lib/tt_025C_1v80/"
                 "sky130_fd_sc_hd__lpflow_clkinvkapwr_1.lib"):
        changed = tmp_path / name
        kept = changed.read_text()
        changed.write_text(kept + " ")
        assert ceff.sources_digest(tmp_path) != ceff.sources_digest(root), name
        changed.write_text(kept)
    settings = tmp_path / "fanload.toml"
    settings.write_text(settings.read_text().replace('arc = "SLEEP:X", edge = "rise"', 'arc = "A:X", edge = "rise"'))
    assert ceff.sources_digest(tmp_path) != ceff.sources_digest(root)
    with pytest.raises(FanloadError, match="no Ceff sources"):
        ceff.sources_digest(tmp_path / "empty")
