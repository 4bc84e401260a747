# ------------------------------------------------------------------------
# test_sta.py  SPEF and Verilog writers and OpenSTA sessions
# ------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from fanload import ceff, interp, sta
from fanload.model import FanloadError, Table

CASES   = Path(__file__).parent / "cases"
LIBRARY = Path("build/lib/tt_025C_1v80.lib")
ISO1P   = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
INV1    = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"


def point(c1, r, c2, cell=ISO1P, out_edge="fall", transition=0.01):
    if cell == ISO1P:
        return sta.Point(cell, "A", "X", (("SLEEP", 0),), out_edge, out_edge, transition, c1, r, c2)
    in_edge = "rise" if out_edge == "fall" else "fall"
    return sta.Point(cell, "A", "Y", (), in_edge, out_edge, transition, c1, r, c2)


SHIELD   = point(2, 5, 60)
RECORDED = [SHIELD, point(10, 0, 0, cell=INV1, transition=0.2)]


def recorded_lines() -> list[str]:
    """The recorded session without its comment lines."""
    return [line for line in (CASES / "dcalc_session.txt").read_text().splitlines() if not line.startswith("#")]


def edited(lines: list[str], old: str, new: str | None) -> list[str]:
    """The lines with the first line equal to old replaced by new, or dropped where new is None."""
    k = lines.index(old)
    return lines[:k] + ([] if new is None else [new]) + lines[k + 1:]


def figures_of(lines: list[str], points=RECORDED) -> list[sta.Figures]:
    session = sta.parse(lines, "recorded")
    sta.read_check(session, "recorded")
    return [sta.point_figures(item, k, session.blocks.get(k), "recorded") for k, item in enumerate(points)]


# ------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------

def test_spef_of_a_pi_load():
    text = sta.design([point(3, 4, 20)], LIBRARY, Path("unused")).spef
    assert "*C_UNIT 1 FF\n*R_UNIT 1 KOHM\n" in text
    assert ("*D_NET out0 23\n*CONN\n*I u0:X O\n*P out0 O\n*CAP\n1 u0:X 3\n2 out0:1 20\n*RES\n1 u0:X out0:1 4\n"
            "2 out0:1 out0 0\n*END") in text
    assert "*D_NET in0 0\n*CONN\n*P in0 I\n*I u0:A I\n*RES\n1 in0 in0:1 0\n2 in0:1 u0:A 0\n*END" in text


def test_spef_of_a_chain_is_one_net_per_entry():
    nets = [sta.Net("n1", "u1:Y", ("u2:A",), 1.5), sta.Net("n2", "u2:Y", ("u3:A", "out"), 1, 2, 3)]
    text = sta.spef("chain", nets, ["in"], ["out"])
    assert "*D_NET n1 1.5\n*CONN\n*I u1:Y O\n*I u2:A I\n*CAP\n1 u1:Y 1.5\n*RES\n1 u1:Y n1:1 0\n2 n1:1 u2:A 0" in text
    assert "*RES\n1 u2:Y n2:1 2\n2 n2:1 u3:A 0\n3 n2:1 out 0\n*END" in text


@pytest.mark.parametrize("net, message", [
    (sta.Net("n", "u1:Y", ("out",), -1.0), "C1 -1.0 must be zero or more"),
    (sta.Net("n", "u1:Y", ("out",), 1.0, float("nan")), "R nan must be zero or more"),
    (sta.Net("n", "u1 Y", ("out",), 1.0), "not a plain name"),
    (sta.Net("n", "u1:Y", (), 1.0), "has no load"),
])
def test_spef_of_a_bad_net_fails(net, message):
    with pytest.raises(FanloadError, match=re.escape(message)):
        sta.spef("chain", [net], [], ["out"])


def test_verilog_ties_side_inputs_to_their_levels():
    low = sta.design([SHIELD], LIBRARY, Path("unused")).verilog
    high = sta.design([sta.Point(ISO1P, "SLEEP", "X", (("A", 1),), "rise", "rise", 0.01, 1, 1, 1)], LIBRARY,
                      Path("unused")).verilog
    assert f"  {ISO1P} u0 (.A(in0), .SLEEP(1'b0), .X(out0));" in low
    assert f"  {ISO1P} u0 (.SLEEP(in0), .A(1'b1), .X(out0));" in high


def test_verilog_pin_on_an_unknown_net_fails():
    instance = sta.Instance("u0", ISO1P, (("A", "nokit"),))
    with pytest.raises(FanloadError, match="no port, wire or tie"):
        sta.verilog("top", ["in"], ["out"], [instance])


def test_template_field_missing_fails():
    with pytest.raises(FanloadError, match="needs the field index"):
        sta.render("dcalc_point.tcl", {"instance": "u0"})


# ------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------

def test_recorded_session_against_its_printed_figures():
    shield, inverter = figures_of(recorded_lines())
    assert (shield.near_delay, shield.near_slew, shield.table_slew) == (0.199523, 0.22643, 0.072204)
    assert (shield.far_delay, shield.far_slew) == (0.482759, 0.608801)
    assert shield.ceff == pytest.approx(10.819) and shield.pi == pytest.approx((2.0, 5.0, 60.0))
    assert (inverter.near_delay, inverter.far_delay) == (0.130081, 0.130081)
    assert inverter.pi == pytest.approx((0.0, 0.0, 10.0))


def test_report_with_an_unknown_line_fails():
    lines = edited(recorded_lines(), "Delay = 0.199523", "Delay = 0.199523 (nokit)")
    with pytest.raises(FanloadError, match="unparsed line: 'Delay = 0.199523 \\(nokit\\)'"):
        figures_of(lines)


def test_report_with_the_delay_missing_fails():
    lines = edited(recorded_lines(), "Delay = 0.199523", None)
    with pytest.raises(FanloadError, match="no delay for point 0"):
        figures_of(lines)


def test_report_with_a_second_reduced_pi_fails():
    lines = recorded_lines()
    pi = next(line for line in lines if line.startswith("Pi model"))
    k = lines.index(pi)
    with pytest.raises(FanloadError, match="second reduced pi for one arc"):
        figures_of(lines[:k + 1] + [pi] + lines[k + 1:])


def test_report_with_a_point_missing_fails():
    lines = recorded_lines()
    lines = lines[:lines.index("fanload point 1")] + ["fanload done"]
    with pytest.raises(FanloadError, match="printed nothing for point 1"):
        figures_of(lines)


def test_report_cut_short_fails():
    with pytest.raises(FanloadError, match="ends before the session's end marker"):
        figures_of(recorded_lines()[:-1])


def test_report_with_an_unannotated_driver_fails():
    lines = edited(recorded_lines(), "Found 0 unannotated drivers.", "Found 1 unannotated drivers.")
    with pytest.raises(FanloadError, match="found 1 unannotated drivers"):
        figures_of(lines)


def test_report_without_an_annotation_count_fails():
    lines = edited(recorded_lines(), "Found 0 partially unannotated drivers.", None)
    with pytest.raises(FanloadError, match="no count of partially unannotated drivers"):
        figures_of(lines)


def test_report_whose_path_disagrees_with_its_delay_calculation_fails():
    lines = recorded_lines()
    row = next(line for line in lines if "u0/X (" in line)
    lines = edited(lines, row, row.replace("0.199523", "0.199533", 1))
    with pytest.raises(FanloadError, match="report_checks gives 0.199533 ns"):
        figures_of(lines)


def test_report_whose_path_ends_elsewhere_fails():
    lines = recorded_lines()
    row = next(line for line in lines if line.endswith(" out0 (out)"))
    lines = edited(lines, row, row.replace("out0 (out)", "out1 (out)"))
    with pytest.raises(FanloadError, match="path runs through in0, u0/X, out1 for point 0"):
        figures_of(lines)


def test_sta_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FanloadError, match="sta \\(OpenSTA\\) not found on PATH"):
        sta.run_session("exit\n", tmp_path, "empty")


@pytest.mark.parametrize("status", [0, 3])
def test_session_fails_on_an_exit_other_than_0(status, tmp_path, monkeypatch):
    def finished(command, **options):
        return subprocess.CompletedProcess(command, status, "fanload done\n", "")

    monkeypatch.setattr(sta.shutil, "which", lambda name: str(tmp_path / name))
    monkeypatch.setattr(sta.subprocess, "run", finished)
    if status == 0:
        assert sta.run_session("exit\n", tmp_path, "quiet") == (["fanload done"], tmp_path / "quiet.log")
    else:
        with pytest.raises(FanloadError, match=f"OpenSTA exited with {status} \\(log "):
            sta.run_session("exit\n", tmp_path, "failed")


# ------------------------------------------------------------------------
# OpenSTA beside the Liberty view
# ------------------------------------------------------------------------

@pytest.mark.parametrize("sta_value, view_value, direct, nearer", [
    (0.103, 0.098, 0.100, "the Liberty view"), (0.098, 0.103, 0.100, "OpenSTA"), (0.75, 0.25, 0.5, "neither")])
def test_nearer_of_the_two_in_both_orders(sta_value, view_value, direct, nearer):
    assert ceff.Apart("near delay", sta_value, view_value, direct, 0.002).nearer == nearer


def fake_outcome(sta_delay: float, view_delay: float):
    figures = SimpleNamespace(near_delay=0.100, near_slew=0.050)
    return SimpleNamespace(opensta=SimpleNamespace(near_delay=sta_delay, near_slew=0.050),
                           view=ceff.View(view_delay, 0.050), direct=figures, bound=ceff.Bound())


@pytest.mark.parametrize("sta_delay, parted", [(0.1049, 0), (0.1051, 1)])
def test_apart_just_within_and_just_past_the_bound(sta_delay, parted):
    # bound of a 100 ps direct delay: 5 ps
    assert len(ceff.apart(fake_outcome(sta_delay, 0.100))) == parted


@pytest.mark.parametrize("order", [1, -1])
def test_widest_apart_in_both_orders(order):
    narrow = (ceff.Apart("near delay", 0.110, 0.100, 0.1, 0.005), "narrow")
    wide = (ceff.Apart("near delay", 0.090, 0.120, 0.1, 0.005), "wide")
    assert ceff.widest_apart([narrow, wide][::order])[1] == "wide"


def test_widest_apart_of_nothing_fails():
    with pytest.raises(FanloadError, match="no points apart"):
        ceff.widest_apart([])


def test_apart_without_a_view_is_not_judged():
    outcome = fake_outcome(0.2, 0.1)
    outcome.view = None
    assert ceff.apart(outcome) == []


# corners all differ; at 0.055 ns the delay runs from 0.115 ns at 1 fF to 0.31 ns at 10 fF
DELAY = Table([0.01, 0.1], [0.001, 0.01], [[0.10, 0.28], [0.13, 0.34]])


def test_table_load_against_a_hand_calculation():
    # 1 fF + (0.2 - 0.115) / (0.31 - 0.115) * 9 fF
    assert ceff.table_load(DELAY, 0.055, 0.2) == pytest.approx(4.923077, abs=1e-5)


@pytest.mark.parametrize("target", [0.6, 0.05])
def test_table_load_out_of_reach_is_none(target):
    # 0 to 20 fF gives 0.0933 to 0.5267 ns
    assert ceff.table_load(DELAY, 0.055, target) is None


def test_delay_note_names_the_nearer_and_the_table_load():
    outcome = SimpleNamespace(spec=SimpleNamespace(delay=DELAY), load=SimpleNamespace(transition=0.055),
                              model=SimpleNamespace(figures=SimpleNamespace(ceff=5.0)),
                              opensta=SimpleNamespace(ceff=7.5))
    note = ceff.apart_note(outcome, ceff.Apart("near delay", 0.2540, 0.2125, 0.2, 0.01))
    assert "the Liberty view is nearer ngspice (OpenSTA +54.00 ps, the view +12.50 ps)" in note
    assert "OpenSTA at 7.50 fF" in note and "the view at 5.00 fF" in note
    assert note.endswith("the table gives ngspice's delay at 4.92 fF.")


# ------------------------------------------------------------------------
# Sessions in OpenSTA
# ------------------------------------------------------------------------

def session_files(points, folder: Path) -> sta.Design:
    made = sta.design(points, LIBRARY, folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ceff.v").write_text(made.verilog)
    (folder / "ceff.spef").write_text(made.spef)
    return made


def lumped_delay(item: sta.Point, folder: Path) -> float:
    """OpenSTA's delay of one instance with C1 + C2 set as a port load and no SPEF."""
    session_files([item], folder)
    script = "\n".join([
        f"read_liberty {LIBRARY.resolve()}", "read_verilog ceff.v", "link_design ceff",
        f"set_load {(item.c1 + item.c2) * 1e-3:.9g} [get_ports out0]",
        f"set_input_transition {item.transition} [get_ports in0]", 'puts "fanload point 0"',
        f"report_dcalc -from u0/{item.input} -to u0/{item.output} -digits 6", 'puts "fanload done"', ""])
    lines, log = sta.run_session(script, folder, "lumped")
    gates = [gate for gate in sta.parse(lines, log).blocks[0].gates if gate.out_edge == item.out_edge]
    assert len(gates) == 1 and gates[0].pi is None
    return gates[0].delay


@pytest.mark.tools
def test_known_pi_read_back(tmp_path):
    known = point(3, 4, 20)
    found = sta.dcalc([known], LIBRARY, tmp_path)[0]
    assert found.pi == pytest.approx((3.0, 4.0, 20.0), abs=1e-9)
    script = f"read_liberty {LIBRARY.resolve()}\nread_verilog ceff.v\nlink_design ceff\nread_spef ceff.spef\n" \
             "report_net -digits 6 out0\n"
    lines, _ = sta.run_session(script, tmp_path, "net")
    totals = [re.match(r"^\s*Total capacitance: (\S+)$", line) for line in lines]
    assert [float(match.group(1)) for match in totals if match] == [0.023]


@pytest.mark.tools
def test_garbled_spef_fails_the_read_check(tmp_path):
    made = session_files([SHIELD], tmp_path)
    (tmp_path / "ceff.spef").write_text((CASES / "garbled.spef").read_text())
    with pytest.raises(FanloadError, match=f"syntax error.*log {re.escape(str(tmp_path))}"):
        sta.run_session(made.script, tmp_path, "ceff")


@pytest.mark.tools
def test_spef_naming_an_unknown_net_fails_on_the_warning(tmp_path):
    made = session_files([SHIELD], tmp_path)
    spef = tmp_path / "ceff.spef"
    spef.write_text(spef.read_text().replace("2 out0:1 60", "2 nokit:1 60"))
    with pytest.raises(FanloadError, match="OpenSTA: Warning .* net nokit not found"):
        sta.run_session(made.script, tmp_path, "ceff")


@pytest.mark.tools
@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_zero_wire_is_the_lumped_load(tmp_path, out_edge):
    item = point(3, 0, 20, out_edge=out_edge)
    lumped = lumped_delay(item, tmp_path / "lumped")
    assert sta.dcalc([item], LIBRARY, tmp_path / "pi")[0].near_delay == pytest.approx(lumped, abs=0.5e-3)

    spec = ceff.specs_for(ISO1P, "tt_025C_1v80", [], arcs=[("A", "X")], edges=(out_edge,))[0]
    load = ceff.Load(item.transition, ceff.Pi(3.0, 0.0, 20.0))
    outcome = ceff.Outcome(spec, load, ceff.Result(None, "not solved"), None, None, [], ceff.Bound())
    ceff.opensta([outcome], LIBRARY, 1, tmp_path / "column")
    assert outcome.opensta.near_delay == pytest.approx(lumped, abs=0.5e-3)
    # no wire: the far end is the near end
    assert (outcome.opensta.far_delay, outcome.opensta.far_slew) == pytest.approx(
        (outcome.opensta.near_delay, outcome.opensta.near_slew), abs=2e-6)


@pytest.mark.tools
@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_wire_delay_against_the_elmore_delay(tmp_path, out_edge):
    # R times C2 is 300 ps by hand; OpenSTA's wire delay also depends on the driver's waveform
    found = sta.dcalc([point(2, 5, 60, out_edge=out_edge)], LIBRARY, tmp_path)[0]
    assert 0.8 * 0.300 < found.far_delay - found.near_delay < 1.2 * 0.300


@pytest.mark.tools
def test_opensta_delay_is_the_written_table_at_its_own_ceff(tmp_path):
    found = sta.dcalc([SHIELD], LIBRARY, tmp_path)[0]
    spec = ceff.specs_for(ISO1P, "tt_025C_1v80", [], arcs=[("A", "X")], edges=("fall",))[0]
    # bilinear lookup of the written fall tables at 0.01 ns and OpenSTA's Ceff
    assert interp.lookup(spec.delay, 0.01, found.ceff * 1e-3) == pytest.approx(found.near_delay, abs=2e-6)
    assert interp.lookup(spec.transition, 0.01, found.ceff * 1e-3) == pytest.approx(found.table_slew, abs=2e-6)


@pytest.mark.tools
def test_recorded_session_has_the_shapes_of_a_fresh_one(tmp_path):
    sta.dcalc(RECORDED, LIBRARY, tmp_path)
    fresh = (tmp_path / "ceff.log").read_text().splitlines()

    def shapes(lines):
        return [next(kind for kind, pattern in sta.PATTERNS.items() if pattern.match(line.rstrip()))
                for line in lines]

    assert shapes(fresh) == shapes(recorded_lines())
