# ------------------------------------------------------------------------
# test_ceff.py  Current-source driver, charge match and bounds
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from fanload import ceff, cli, drive, kit, ngspice
from fanload import characterize as ch
from fanload.ceff import report
from fanload.model import FanloadError, Table

CASES  = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
VDD    = 1.8
CONDS  = ch.Conditions(vdd=VDD, input_mid=0.5, output_mid=0.5, slew_low=0.2, slew_high=0.8, derate=1.0)
OHMS   = 10e3


# ------------------------------------------------------------------------
# Charge match
# ------------------------------------------------------------------------

def test_charge_match_against_a_hand_calculation():
    # C1 2 fF, C2 60 fF, far end at 8 % of its swing at the near end's 50 %: 2 + 60 * 0.08 / 0.5
    assert ceff.charge_match(ceff.Pi(2.0, 5.0, 60.0), CONDS, 0.08) == pytest.approx(11.6)
    # slew window: (0.6 * 2 + 60 * (0.30 - 0.02)) / 0.6
    assert ceff.slew_match(ceff.Pi(2.0, 5.0, 60.0), CONDS, 0.02, 0.30) == pytest.approx(30.0)


# ------------------------------------------------------------------------
# Pi loads
# ------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("5,2,25", ceff.Pi(5.0, 2.0, 25.0)),
    ("5f,2k,25f", ceff.Pi(5.0, 2.0, 25.0)),
    (" 1.5f, 500 ,0.06p", ceff.Pi(1.5, 500.0, 60.0)),
    ("1.5e-15,0.5meg,0", ceff.Pi(1.5e-15, 500.0, 0.0)),
    ("2,0,60", ceff.Pi(2.0, 0.0, 60.0)),
])
def test_pi_load_parsed(text, expected):
    found = ceff.parse_pi(text)
    for name in ("c1", "r", "c2"):
        assert getattr(found, name) == pytest.approx(getattr(expected, name))


@pytest.mark.parametrize("text, message", [
    ("5,2", "must hold C1,R,C2"),
    ("5,2,25,1", "must hold C1,R,C2"),
    ("5,,25", "is not a number"),
    ("5,-2,25", "zero or positive"),
    ("-0.1,2,25", "zero or positive"),
    ("5,2x,25", "unknown suffix"),
    ("5ff,2,25", "unknown suffix"),
    ("0,2,0", "no capacitance"),
])
def test_pi_load_garbled_fails(text, message):
    with pytest.raises(FanloadError, match=message):
        ceff.parse_pi(text)


def test_sweep_set():
    loads = ceff.sweep_loads()
    assert len(loads) == 26 and loads[-2:] == [ceff.Pi(2.0, 5.0, 60.0), ceff.Pi(1.0, 8.0, 40.0)]
    assert ceff.Pi(1.0, 0.5, 9.0) in loads and ceff.Pi(50.0, 5.0, 50.0) in loads
    assert ceff.Pi(10.0, 10.0, 90.0) in loads


# ------------------------------------------------------------------------
# Bounds and the worst point
# ------------------------------------------------------------------------

def figures(delay_ps, slew_ps=100.0, ceff_ff=20.0):
    return ceff.Figures(delay_ps * 1e-3, slew_ps * 1e-3, delay_ps * 2e-3, slew_ps * 1e-3, ceff_ff, ceff_ff)


@pytest.mark.parametrize("model, ok", [(104.9, True), (105.1, False), (95.1, True), (94.9, False)])
def test_delay_bound_of_five_percent(model, ok):
    checks = ceff.judge(figures(model), ceff.View(100e-3, 0.1), figures(100.0), ceff.Bound())
    assert {c.figure: c.ok for c in checks}["near delay"] is ok


@pytest.mark.parametrize("model, ok", [(11.9, True), (12.1, False), (8.1, True), (7.9, False)])
def test_delay_bound_floor_of_two_ps(model, ok):
    checks = ceff.judge(figures(model), ceff.View(10e-3, 0.1), figures(10.0), ceff.Bound())
    assert {c.figure: c.ok for c in checks}["near delay"] is ok


@pytest.mark.parametrize("model, direct_ff, ok", [(20.98, 20.0, True), (21.02, 20.0, False),
                                                   (4.49, 4.0, True), (4.51, 4.0, False)])
def test_ceff_bound(model, direct_ff, ok):
    checks = ceff.judge(figures(100.0, ceff_ff=model), ceff.View(0.1, 0.1), figures(100.0, ceff_ff=direct_ff),
                        ceff.Bound())
    assert {c.figure: c.ok for c in checks}["Ceff"] is ok


@pytest.mark.parametrize("view, ok", [(104.9, True), (105.1, False)])
def test_liberty_view_delay_is_gated_and_its_slew_is_not(view, ok):
    checks = ceff.judge(figures(100.0), ceff.View(view * 1e-3, 1.0), figures(100.0), ceff.Bound())
    assert {c.figure: c.ok for c in checks}["view delay"] is ok
    assert "view slew" not in {c.figure for c in checks}


def test_widened_class_still_fails_a_delay_twice_too_long():
    # 58 ps predicted as 109 ps misses even the widest class bound of 10 % or 4 ps
    bound = ceff.Bound(10.0, 4.0, "measured")
    checks = ceff.judge(figures(109.0), ceff.View(58e-3, 0.1), figures(58.0), bound)
    assert not {c.figure: c.ok for c in checks}["near delay"]
    assert bound.allowed(58e-3) == pytest.approx(5.8e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_same_point_in_both_orders(order):
    small = ceff.Check("near delay", 0.104, 0.100, 0.005, "ns")
    large = ceff.Check("far slew", 0.094, 0.100, 0.005, "ns")
    pairs = [(small, "first point"), (large, "second point")][::order]
    assert ceff.worst_pair(pairs) == (large, "second point")
    assert ceff.worst([small, large][::order]) == large


def test_worst_of_nothing_fails():
    with pytest.raises(FanloadError):
        ceff.worst([])


def wider(**entry):
    return {"ceff": {"wider": {"combinational fall": entry}}}


def test_class_bound_widened_with_a_reason():
    bounds = ceff.class_bounds(wider(pct=10, ps=4, reason="two-stage tail"))
    assert bounds["combinational fall"] == ceff.Bound(10.0, 4.0, "two-stage tail")
    assert bounds["combinational rise"] == ceff.Bound()


@pytest.mark.parametrize("entry, message", [
    ({"pct": 10.1, "ps": 4, "reason": "r"}, "pct 10.1"),
    ({"pct": 10, "ps": 4.1, "reason": "r"}, "ps 4.1"),
    ({"pct": 4.9, "ps": 2, "reason": "r"}, "pct 4.9"),
    ({"pct": 10, "ps": 4, "reason": " "}, "no measured reason"),
    ({"pct": 10, "ps": 4}, "exactly pct, ps and reason"),
    ({"ps": 4, "reason": "one absolute figure"}, "exactly pct, ps and reason"),
])
def test_class_bound_past_its_limits_fails(entry, message):
    with pytest.raises(FanloadError, match=message):
        ceff.class_bounds(wider(**entry))


def test_class_bound_of_an_unknown_class_fails():
    with pytest.raises(FanloadError, match="unknown class"):
        ceff.class_bounds({"ceff": {"wider": {"latch": {"pct": 10, "ps": 4, "reason": "r"}}}})


# ------------------------------------------------------------------------
# Direct runs and reports
# ------------------------------------------------------------------------

DIRECT = {"dnear_0": 100e-12, "snear_0": 60e-12, "dfar_0": 150e-12, "sfar_0": 90e-12, "farmid_0": 0.36,
          "farlow_0": 0.09, "farhigh_0": 0.9, "vbegin_0": 0.0, "vend_0": 1.8}


def test_direct_figures_against_a_hand_calculation():
    found = ceff.read_direct(dict(DIRECT), 0, ceff.Load(0.05, ceff.Pi(2.0, 5.0, 60.0)), CONDS, "rise")
    assert (found.near_delay, found.near_slew) == (pytest.approx(0.1), pytest.approx(0.06))
    # far end at 20 % of the swing at the near 50 %: 2 + 60 * 0.2 / 0.5; slew window (1.2 + 60 * 0.45) / 0.6
    assert found.ceff == pytest.approx(26.0)
    assert found.ceff2080 == pytest.approx(47.0)


def test_direct_figures_of_a_falling_edge_are_swing_shares():
    values = dict(DIRECT, farmid_0=1.44, farlow_0=1.71, farhigh_0=0.9, vbegin_0=1.8, vend_0=0.0)
    found = ceff.read_direct(values, 0, ceff.Load(0.05, ceff.Pi(2.0, 5.0, 60.0)), CONDS, "fall")
    assert found.ceff == pytest.approx(26.0)
    assert found.ceff2080 == pytest.approx(47.0)


def test_direct_measurement_missing_fails():
    values = dict(DIRECT, dfar_0=None)
    with pytest.raises(FanloadError, match="dfar missing"):
        ceff.read_direct(values, 0, ceff.Load(0.05, ceff.Pi(2.0, 5.0, 60.0)), CONDS, "rise")


def test_direct_point_not_finished_asks_for_a_longer_run():
    values = dict(DIRECT, sfar_0=None, vend_0=0.7)
    assert ceff.read_direct(values, 0, ceff.Load(0.05, ceff.Pi(2.0, 5.0, 60.0)), CONDS, "rise") is None


def test_direct_output_that_never_moved_fails():
    values = dict(DIRECT, dnear_0=None, vend_0=0.0)
    with pytest.raises(FanloadError, match="never moved"):
        ceff.read_direct(values, 0, ceff.Load(0.05, ceff.Pi(2.0, 5.0, 60.0)), CONDS, "rise")


def test_direct_output_garbled_fails(tmp_path):
    run = ngspice.Run("direct", "", ["dnear_0", "vend_0"], ["dnear_0"])
    with pytest.raises(FanloadError, match="unparsed result"):
        ngspice.parse_output(run, "dnear_0 = 1.0e-10x\nvend_0 = 1.8\n", tmp_path / "direct.sp")


def test_liberty_view_against_a_hand_calculation():
    delay = Table([0.01, 0.1], [0.001, 0.011], [[0.010, 0.030], [0.020, 0.060]])
    transition = Table([0.01, 0.1], [0.001, 0.011], [[0.005, 0.045], [0.015, 0.075]])
    # Ceff 6 fF is half way along index_2 and 0.055 ns half way along index_1: (0.02 + 0.04) / 2
    view = ceff.liberty_view(delay, transition, 0.055, ceff.Figures(0, 0, 0, 0, 6.0, 8.5))
    assert view.delay == pytest.approx(0.030)
    # Ceff2080 8.5 fF is three quarters along index_2, so the rows give 0.035 and 0.060: (0.035 + 0.060) / 2
    assert view.slew == pytest.approx(0.0475)


@pytest.mark.parametrize("percent, expected", [(-10.5, 0), (-10.0, 1), (-0.01, 6), (0.0, 7), (4.99, 11),
                                               (5.0, 12), (12.0, 13)])
def test_histogram_bins_at_their_edges(percent, expected):
    assert report.histogram_bin(percent) == expected
    assert len(report.bin_labels()) == len(report.HISTOGRAM_EDGES) + 1


def test_missing_corner_library_names_the_command(tmp_path):
    with pytest.raises(FanloadError, match=r"fanload lib --corner tt_025C_1v80"):
        ceff.corner_library(CORNER, tmp_path)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["lpflow_clkinvkapwr_1", "--arc", "A:Y", "--pi", "5,2"],
    ["lpflow_clkinvkapwr_1", "--arc", "A:Y", "--pi", "5,-2,25"],
    ["lpflow_clkinvkapwr_1", "--arc", "A:Y", "--pi", "5,2q,25"],
    ["lpflow_clkinvkapwr_1", "--arc", "AY", "--pi", "5,2,25"],
    ["lpflow_clkinvkapwr_1", "--arc", "A:Y", "--pi", "5,2,25", "--transition", "0"],
    ["lpflow_clkinvkapwr_1", "--pi", "5,2,25"],
    ["--sweep", "--pi", "5,2,25"],
])
def test_malformed_command_exits_2(arguments, capsys):
    assert cli.main(["ceff"] + arguments) == 2
    assert "fanload: error:" in capsys.readouterr().err


@pytest.mark.ngspice
def test_arc_the_cell_lacks_exits_2(capsys):
    assert cli.main(["ceff", "lpflow_clkinvkapwr_1", "--arc", "B:Y", "--pi", "5,2,25"]) == 2
    assert "has no arc B:Y; its arcs are A:Y" in capsys.readouterr().err


@pytest.mark.ngspice
def test_missing_library_exits_2_naming_its_command(capsys):
    assert cli.main(["ceff", "lpflow_clkinvkapwr_1", "--arc", "A:Y", "--pi", "5,2,25", "--corner", "ss"]) == 2
    assert "fanload lib --corner ss_100C_1v60" in capsys.readouterr().err


# ------------------------------------------------------------------------
# The resistor cell against ngspice
# ------------------------------------------------------------------------

def resistor_target(out_edge):
    """rswitch as one component whose gate is the input, built by hand since its switches have no switch model."""
    from fanload.ceff import driver as csm

    ports, text = drive.read_subckt(CASES / "ceff_cells.spice", "rswitch")
    edge = ch.ArcEdge("A->Y", "Y", "A", out_edge, ch.opposite(out_edge), ())
    target = drive.Target("rswitch", ports, text, {"VPWR": VDD, "VGND": 0.0}, ["A"], [edge], {}, {},
                          kit.corner(CORNER), CONDS, path=str(CASES / "ceff_cells.spice"))
    part = csm.Part("rswitch", 0, ("A", "Y"), ("Y",), ("Y",), (), tuple(ports), (), text)
    return target, edge, csm.Structure("rswitch", edge, ["Y"], [part], {})


@pytest.mark.ngspice
def test_resistor_cell_current_table_against_a_hand_calculation():
    from fanload.ceff import driver as csm

    target, edge, structure = resistor_target("fall")
    part = structure.parts[0]
    table = csm.current_grid(part, ngspice.run([csm.dc_run(target, structure, part)], jobs=1)[0], VDD)
    on, off = OHMS + 1e-3, OHMS + 1e12      # 10 kohm behind a closed and an open switch
    volts = csm.grid(VDD, csm.GRID_POINTS[2])
    for gate in volts:
        for out in volts:
            up, down = (on, off) if gate < 0.925 else (off, on)
            assert table((gate, out))[0] == pytest.approx((VDD - out) / up - out / down, rel=1e-5, abs=1e-14)


@pytest.mark.ngspice
@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_resistor_cell_model_against_ngspice(out_edge):
    target, edge, structure = resistor_target(out_edge)
    driver = ceff.characterise([(target, structure)], jobs=2)[0]
    pi = ceff.Pi(3.0, 2.0, 12.0)
    load = ceff.Load(0.05, pi)
    model = ceff.effective(driver, pi, 0.05).figures
    measured = ceff.direct([(target, edge, [load], driver.resistance())], jobs=1)[0][0]
    assert driver.resistance() == pytest.approx(OHMS, rel=1e-3)
    for name in ("near_delay", "near_slew", "far_delay", "far_slew", "ceff", "ceff2080"):
        assert getattr(model, name) == pytest.approx(getattr(measured, name), rel=0.01)
    # C1 and C2 swapped move the far 50 % time by far more than 1 %
    swapped = ceff.effective(driver, ceff.Pi(12.0, 2.0, 3.0), 0.05).figures
    assert abs(swapped.far_delay - measured.far_delay) > 0.05 * measured.far_delay


@pytest.mark.ngspice
def test_strong_shield_fall_of_inputiso1p_1_passes(capsys):
    status = cli.main(["ceff", "lpflow_inputiso1p_1", "--arc", "A:X", "--pi", "2,5,60", "--edge", "fall"])
    out = capsys.readouterr().out
    assert status == 0, out
    assert "every gated figure within its bound" in out


@pytest.mark.ngspice
@pytest.mark.parametrize("arguments, near_delay_ps, near_slew_ps", [
    (["lpflow_inputiso1p_1", "--arc", "A:X", "--pi", "2,5,60", "--edge", "rise", "--transition", "0.05"], 262, None),
    (["lpflow_clkinvkapwr_1", "--arc", "A:Y", "--pi", "10,5,90", "--edge", "fall"], None, 589),
])
def test_first_review_cases_within_their_bounds(arguments, near_delay_ps, near_slew_ps, capsys):
    import json

    status = cli.main(["ceff"] + arguments + ["--json"])
    point = json.loads(capsys.readouterr().out)[0]
    assert status == 0 and all(check["ok"] for check in point["checks"])
    if near_delay_ps is not None:
        assert point["ngspice"]["near_delay_ns"] * 1e3 == pytest.approx(near_delay_ps, abs=1)
    if near_slew_ps is not None:
        assert point["ngspice"]["near_slew_ns"] * 1e3 == pytest.approx(near_slew_ps, abs=1)


def test_fine_timing_caps_the_step():
    from fanload.ceff.direct import fine_timing

    slow = fine_timing(CONDS, 1.5, 10.0, 5e3, 0)
    fast = fine_timing(CONDS, 0.01, 10.0, 5e3, 0)
    assert float(slow["tmax"]) == pytest.approx(1e-12) and float(slow["tstep"]) == pytest.approx(1e-12)
    assert float(fast["tmax"]) < 1e-12


# ------------------------------------------------------------------------
# Sample of the sweep
# ------------------------------------------------------------------------

def sample(*entries):
    return {"ceff": {"sample": {"edges": list(entries)}}}


RISE = {"cell": "lpflow_isobufsrc_4", "arc": "SLEEP:X", "edge": "rise"}
FALL = {"cell": "lpflow_clkinvkapwr_1", "arc": "A:Y", "edge": "fall"}


def test_sample_names_one_arc_edge_per_class():
    found = ceff.sample_edges(sample(RISE, FALL))
    assert found == [("sky130_fd_sc_hd__lpflow_isobufsrc_4", "SLEEP", "X", "rise"),
                     ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "A", "Y", "fall")]


@pytest.mark.parametrize("entries, message", [
    ([RISE], "no arc edge of combinational fall"),
    ([FALL], "no arc edge of combinational rise"),
    ([RISE, dict(FALL, arc="AY")], "arc is INPUT:OUTPUT"),
    ([RISE, dict(FALL, edge="both")], "edge rise or fall"),
    ([RISE, {"cell": "lpflow_clkinvkapwr_1", "arc": "A:Y"}], "exactly cell, arc and edge"),
    ([], "names no edges"),
])
def test_garbled_sample_fails(entries, message):
    with pytest.raises(FanloadError, match=message):
        ceff.sample_edges(sample(*entries))


def test_sample_of_the_settings_covers_every_class():
    classes = {f"combinational {edge}" for *_, edge in ceff.sample_edges()}
    assert classes == set(ceff.sweep.CLASSES)


# ------------------------------------------------------------------------
# Report per input transition
# ------------------------------------------------------------------------

def made_outcome(transition, error_ps, where):
    from types import SimpleNamespace

    check = ceff.Check("near delay", 0.100 + error_ps * 1e-3, 0.100, 0.005, "ns")
    return SimpleNamespace(cls="combinational fall", load=SimpleNamespace(transition=transition), ok=check.ok,
                           model=SimpleNamespace(failure=""), checks=[check], where=where)


@pytest.mark.parametrize("order", [1, -1])
def test_transition_rows_count_and_name_the_worst_in_both_orders(order):
    outcomes = [made_outcome(0.01, 1.0, "small"), made_outcome(0.01, -7.0, "large"),
                made_outcome(1.5, 5.1, "just past")][::order]
    rows = report.transition_rows(outcomes)
    assert [row[:4] for row in rows] == [["combinational fall", "0.01", "2", "1"],
                                         ["combinational fall", "1.5", "1", "0"]]
    assert rows[0][4:] == ["near delay -7.00 ps (-7.00 %)", "1.40", "large"]
    assert rows[1][5:] == ["1.02", "just past"]


def test_solve_time_against_the_direct_time_of_the_same_run():
    # 10 rise solves of 2 s and 10 fall solves of 1 s: 1.5 s a point; 12 s of direct decks over 24 points, 0.5 s
    timing = ceff.sweep.Timing(points=20, solve_cpu={"combinational rise": 20.0, "combinational fall": 10.0},
                               solve_points={"combinational rise": 10, "combinational fall": 10}, solve_wall=8.0,
                               direct_runs=2, direct_points=24, direct_seconds=12.0, workers=4)
    lines = report.timing_lines(timing, 8)
    assert "combinational rise: 10 solves, 2.000 s of CPU per point" in lines
    assert "all solves: 8.0 s of wall time on 4 workers, 1.600 worker-seconds per point" in lines
    assert "direct ngspice runs: 2 decks of 24 points, 0.500 s per point; the solve takes 3.00 of that" in lines
    cached = report.timing_lines(ceff.sweep.Timing(points=20, solve_cpu={"combinational rise": 20.0},
                                                   solve_points={"combinational rise": 20}), 8)
    assert not any("takes" in line for line in cached)
    assert "direct ngspice runs: every deck came from the cache, so no time per point is measured" in cached
