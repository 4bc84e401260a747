# ------------------------------------------------------------------------
# test_ceff.py  Current-source driver, charge match and bounds
# ------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from fanload import ceff, cli, drive, kit, netlist, ngspice
from fanload import characterize as ch
from fanload.model import FanloadError, Table
from switch_inputs import KIT_ION, VOLTAGES

CASES  = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
VDD    = 1.8
CONDS  = ch.Conditions(vdd=VDD, input_mid=0.5, output_mid=0.5, slew_low=0.2, slew_high=0.8, derate=1.0)
OHMS   = 10e3


# ------------------------------------------------------------------------
# A driver whose output follows its gate through 10 kohm
# ------------------------------------------------------------------------

def follower(out_edge: str) -> ceff.Driver:
    """Current (Vg - V) / 10 kohm, exact under bilinear interpolation, with no capacitance of its own."""
    volts = ceff.grid(VDD)
    current = Table(volts, volts, [[(gate - out) / OHMS for out in volts] for gate in volts])
    zero = Table([volts[0], volts[-1]], [volts[0], volts[-1]], [[0.0, 0.0], [0.0, 0.0]])
    edge = ch.ArcEdge("A->Y", "Y", "A", out_edge, out_edge, ())
    stage = ceff.Stage("follower", "Y", "A", True, out_edge, {}, ["A", "Y"], [], "")
    return ceff.Driver("follower", edge, CONDS, stage, current, zero, zero)


def ramp_response(transition: float, farads: float) -> float:
    """Time in s from the input's 50 % to the output's, a ramp through 10 kohm into a capacitance (hand formula)."""
    ramp, tau = CONDS.ramp(transition), OHMS * farads

    def share(t: float) -> float:
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)

    return brentq(lambda t: share(t) - 0.5, 1e-15, 100 * (ramp + tau)) - ramp / 2


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_no_wire_is_one_lumped_node(out_edge):
    driver = follower(out_edge)
    gate = driver.gate(0.05, 10.0)
    wired = ceff.solve(driver, ceff.Pi(3.0, 0.0, 7.0), 0.05, gate)
    lumped = ceff.solve(driver, ceff.Pi(10.0, 0.0, 0.0), 0.05, gate)
    for level in (0.2, 0.5, 0.8):
        assert wired.near[level] == pytest.approx(lumped.near[level], rel=1e-6)
        assert wired.far[level] == pytest.approx(wired.near[level], rel=1e-12)
    result = ceff.effective(driver, ceff.Pi(3.0, 0.0, 7.0), 0.05)
    assert result.figures.ceff == pytest.approx(10.0, rel=1e-3)
    assert result.figures.ceff2080 == pytest.approx(10.0, rel=1e-3)
    assert result.figures.near_delay * 1e-9 == pytest.approx(ramp_response(0.05, 10e-15), rel=1e-3)


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_a_wire_of_a_gigaohm_leaves_only_c1(out_edge):
    result = ceff.effective(follower(out_edge), ceff.Pi(3.0, 1e6, 7.0), 0.05)
    assert result.figures.ceff == pytest.approx(3.0, rel=0.01)
    assert result.figures.ceff2080 == pytest.approx(3.0, rel=0.01)
    assert result.figures.near_delay * 1e-9 == pytest.approx(ramp_response(0.05, 3e-15), rel=1e-3)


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
    assert len(loads) == 19 and loads[-1] == ceff.Pi(2.0, 5.0, 60.0)
    assert ceff.Pi(1.0, 0.5, 9.0) in loads and ceff.Pi(50.0, 5.0, 50.0) in loads


# ------------------------------------------------------------------------
# Gate waveform
# ------------------------------------------------------------------------

def made_waveform(t):
    """Share of the swing at t ps: a 9 % kick at 35 ps, then an exponential rise from 45 ps."""
    kick = -0.09 * np.exp(-((t - 35.0) / 8.0) ** 2)
    rise = np.where(t > 45.0, 1 - np.exp(-(t - 45.0) / 40.0), 0.0)
    return kick + rise


def first_crossing(times, values, level, upward):
    """Time of the first crossing of a level in one direction, interpolated as ngspice measures it."""
    before, after = values[:-1], values[1:]
    found = np.nonzero((before < level) & (after >= level) if upward else (before > level) & (after <= level))[0]
    if not len(found):
        return None
    k = found[0] + 1
    return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])


def measured(gate_edge: str, shares=made_waveform):
    """The gate deck's results for one load of a hand-made waveform, in volts and s."""
    times = np.linspace(0.0, 800.0, 160001)
    values = shares(times)
    start, end = ch.edge_levels(gate_edge, VDD)
    volts = start + values * (end - start)
    rising = end > start
    results = {}
    for k in range(1, ceff.GATE_LEVELS + 1):
        level = start + k * ceff.GATE_STEP * (end - start)
        results[f"c0_{k}"] = first_crossing(times, volts, level, rising)
    for k in range(1, ceff.KICK_LEVELS + 1):
        level = start - k * ceff.GATE_STEP * (end - start)
        results[f"ki0_{k}"] = first_crossing(times, volts, level, not rising)
        results[f"ko0_{k}"] = first_crossing(times, volts, level, rising)
    kick = volts.min() if rising else volts.max()
    near = kick + (ceff.KICK_NEAR * VDD if rising else -ceff.KICK_NEAR * VDD)
    results["kick_0"] = kick
    results["kin_0"] = first_crossing(times, volts, near, not rising)
    results["kout_0"] = first_crossing(times, volts, near, rising)
    results["vend_0"] = volts[-1]
    return {name: None if value is None else value * (1e-12 if name not in ("kick_0", "vend_0") else 1.0)
            for name, value in results.items()}


@pytest.mark.parametrize("gate_edge", ["rise", "fall"])
def test_gate_waveform_rebuilt_within_one_percent(gate_edge):
    crossings = ceff.read_crossings(measured(gate_edge), 0, VDD, gate_edge)
    assert len(crossings.into) == 4 and crossings.kick == pytest.approx(-0.09, abs=1e-3)
    points = crossings.points(20e-12)
    times = np.linspace(0.0, 800.0, 8001)
    rebuilt = np.interp(times, [t * 1e12 for t, _ in points], [share for _, share in points])
    assert np.max(np.abs(rebuilt - made_waveform(times))) < 0.01


def test_gate_crossing_missing_fails():
    results = measured("rise")
    results["c0_30"] = None
    with pytest.raises(FanloadError, match="60 % missing"):
        ceff.read_crossings(results, 0, VDD, "rise")


def test_gate_not_finished_asks_for_a_longer_run():
    results = measured("rise")
    results["c0_49"] = None
    results["vend_0"] = 0.95 * VDD
    assert ceff.read_crossings(results, 0, VDD, "rise") is None


def test_gate_crossings_out_of_order_fail():
    results = measured("fall")
    results["c0_10"], results["c0_11"] = results["c0_11"], results["c0_10"]
    crossings = ceff.read_crossings(results, 0, VDD, "fall")
    with pytest.raises(FanloadError, match="out of order"):
        crossings.points(20e-12)


def test_gate_kick_crossed_one_way_fails():
    results = measured("rise")
    results["ko0_2"] = None
    with pytest.raises(FanloadError, match="crossed one way only"):
        ceff.read_crossings(results, 0, VDD, "rise")
    results = measured("rise")
    results["kin_0"] = None
    with pytest.raises(FanloadError, match="not crossed both ways"):
        ceff.read_crossings(results, 0, VDD, "rise")


def bank():
    first = ceff.read_crossings(measured("rise"), 0, VDD, "rise")
    second = ceff.read_crossings(measured("rise", lambda t: made_waveform(t - 10.0)), 0, VDD, "rise")
    return ceff.GateBank(0.05, [0.5, 4.5], [first, second])


def test_gate_waveform_interpolated_in_load():
    found = bank().at(1.5)
    assert found.swing[24] == pytest.approx(bank().crossings[0].swing[24] + 2.5e-12, rel=1e-3)
    assert bank().at(0.5) == bank().crossings[0]


@pytest.mark.parametrize("load", [0.49, 4.51, -1.0])
def test_gate_waveform_outside_the_bank_fails(load):
    with pytest.raises(FanloadError, match="outside the bank's loads"):
        bank().at(load)


# ------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------

def case_target(name):
    from fanload import discover, switch

    cell = netlist.read_cell(name, CASES / "ceff_cells.spice")
    view = discover.discover(cell, VOLTAGES, KIT_ION)
    stages = drive.output_stages(cell, VOLTAGES, KIT_ION, view.outputs)
    rails = view.rail_voltages(VDD)
    edges = [edge for arc in view.arcs for out_edge in ("rise", "fall") for edge in ch.arc_edges(arc, out_edge)]
    target = drive.Target(cell.name, cell.ports, cell.text, rails, list(view.inputs), edges,
                          {out: [d.name for d in devices] for out, devices in stages.items()},
                          {out: drive.gate_nets(devices, rails) for out, devices in stages.items()},
                          kit.corner(CORNER), CONDS, path=cell.path, devices=cell.devices)
    return target, switch.SwitchModel(cell, VOLTAGES, KIT_ION)


def test_stage_with_two_switching_gates_is_refused():
    target, model = case_target("twogates")
    with pytest.raises(FanloadError, match=r"twogates A->Y rise .*gates A and b both switch"):
        ceff.find_stage(target, target.edges[0], model)


def test_stage_of_a_kit_cell_keeps_its_own_devices():
    target, model = case_target("twogates")
    assert ceff.switching_gates(["A", "b"], {"A": 0, "b": 1}, {"A": 1, "b": 1}) == ["A"]
    assert ceff.switching_gates(["A", "b"], {"A": 0, "b": 0}, {"A": 0, "b": 0}) == []


def test_stage_subcircuit_of_clkbufkapwr_2():
    from fanload import switch

    name = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
    cell = netlist.read_cell(name)
    view_target = drive.Target(name, cell.ports, cell.text, {"KAPWR": VDD, "VGND": 0.0, "VNB": 0.0, "VPB": VDD,
                                                             "VPWR": VDD}, ["A"],
                               [ch.ArcEdge("A->X", "X", "A", "fall", "fall", ())],
                               {"X": ["X2", "X3", "X4", "X5"]}, {"X": ["a_27_47#"]}, kit.corner(CORNER), CONDS,
                               path=cell.path, devices=cell.devices)
    stage = ceff.find_stage(view_target, view_target.edges[0], switch.SwitchModel(cell, VOLTAGES, KIT_ION))
    assert (stage.gate, stage.gate_edge, stage.on_input, stage.statics) == ("a_27_47#", "rise", False, {})
    assert stage.ports == ["a_27_47#", "X", "KAPWR", "VGND", "VNB", "VPB"]
    assert [line.split()[0] for line in stage.text.splitlines()] == [".subckt", "X2", "X3", "X4", "X5", ".ends"]
    assert ceff.stage_nodes(stage) == {"a_27_47#": "gate", "X": "out", "KAPWR": "KAPWR", "VGND": "VGND",
                                       "VNB": "VNB", "VPB": "VPB"}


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
    assert ceff.histogram_bin(percent) == expected
    assert len(ceff.bin_labels()) == len(ceff.HISTOGRAM_EDGES) + 1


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
    ports, text = drive.read_subckt(CASES / "ceff_cells.spice", "rswitch")
    edge = ch.ArcEdge("A->Y", "Y", "A", out_edge, ch.opposite(out_edge), ())
    target = drive.Target("rswitch", ports, text, {"VPWR": VDD, "VGND": 0.0}, ["A"], [edge], {"Y": []},
                          {"Y": ["A"]}, kit.corner(CORNER), CONDS, path=str(CASES / "ceff_cells.spice"))
    stage = ceff.Stage("rswitch", "Y", "A", True, ch.opposite(out_edge), {}, ports, [], text)
    return target, edge, stage


@pytest.mark.ngspice
def test_resistor_cell_current_table_against_a_hand_calculation():
    target, edge, stage = resistor_target("fall")
    results = ngspice.run([ceff.dc_run(target, edge, stage)], jobs=1)[0]
    table = ceff.current_table(results, VDD)
    on, off = OHMS + 1e-3, OHMS + 1e12      # 10 kohm behind a closed and an open switch
    for gate, row in zip(table.index_1, table.values):
        for out, amps in zip(table.index_2, row):
            up, down = (on, off) if gate < 0.925 else (off, on)
            assert amps == pytest.approx((VDD - out) / up - out / down, rel=1e-6, abs=1e-15)


@pytest.mark.ngspice
@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_resistor_cell_model_against_ngspice(out_edge):
    target, edge, stage = resistor_target(out_edge)
    driver = ceff.characterise([(target, edge, stage, {})], jobs=2)[0]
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


@pytest.mark.parametrize("offset, kicks", [(0.5e-3, False), (-0.5e-3, False), (-1.5e-3, None)])
def test_gate_extreme_within_the_band_is_no_kick(offset, kicks):
    results = measured("rise", lambda t: np.where(t > 45.0, 1 - np.exp(-(t - 45.0) / 40.0), 0.0))
    results.update({"kick_0": offset, "kin_0": None, "kout_0": None})
    if kicks is None:
        with pytest.raises(FanloadError, match="not crossed both ways"):
            ceff.read_crossings(results, 0, VDD, "rise")
    else:
        assert ceff.read_crossings(results, 0, VDD, "rise").tkick is None
    results["kick_0"] = 0.05
    with pytest.raises(FanloadError, match="lies inside the swing"):
        ceff.read_crossings(results, 0, VDD, "rise")


# ------------------------------------------------------------------------
# Ceff iteration and its bracketed fall-back
# ------------------------------------------------------------------------

def matched_by(monkeypatch, rule):
    """A driver whose charge match at a gate load is rule(load) fF on a pi of 2 fF, 5 kohm, 60 fF."""
    driver = follower("rise")
    driver.stage.on_input = False
    monkeypatch.setattr(driver, "gate", lambda transition, load: [(0.0, load)])

    def solve(driver, pi, transition, gate):
        share = (rule(gate[0][1]) - pi.c1) * CONDS.output_mid / pi.c2
        return ceff.Waves({0.2: 1e-11, 0.5: 2e-11, 0.8: 3e-11}, {0.2: 2e-11, 0.5: 3e-11, 0.8: 4e-11},
                          {0.2: share / 4, 0.5: share, 0.8: share * 2})
    monkeypatch.setattr(ceff, "solve", solve)
    return driver


def test_ceff_iterates_to_its_fixed_point(monkeypatch):
    # C = 4 + 0.5 (C - 4) converges on 4 fF from 62 fF, halving the step each time
    driver = matched_by(monkeypatch, lambda load: 4.0 + 0.5 * (load - 4.0))
    result = ceff.effective(driver, ceff.STRONG_SHIELD, 0.05)
    assert result.method == "iterated" and result.figures.ceff == pytest.approx(4.0, abs=0.01)
    assert result.solves == 13          # the first move of 29 fF halves 12 times to 0.007 fF


def test_ceff_that_swings_away_is_found_in_its_bracket(monkeypatch):
    # C = 25 - 3 C diverges from 62 fF; the bracket [0, 62] holds the root 6.25 fF
    driver = matched_by(monkeypatch, lambda load: 25.0 - 3.0 * load)
    result = ceff.effective(driver, ceff.STRONG_SHIELD, 0.05)
    assert result.method == "bracketed" and result.figures.ceff == pytest.approx(6.25, abs=0.02)


def test_ceff_with_no_root_in_its_bracket_fails(monkeypatch):
    driver = matched_by(monkeypatch, lambda load: load + 1.0)
    with pytest.raises(FanloadError, match="does not bracket it"):
        ceff.effective(driver, ceff.STRONG_SHIELD, 0.05)


def test_ceff_rule_at_total_solves_once(monkeypatch):
    driver = matched_by(monkeypatch, lambda load: 4.0 + 0.5 * (load - 4.0))
    result = ceff.effective(driver, ceff.STRONG_SHIELD, 0.05, "total")
    assert (result.method, result.solves) == ("at C1 + C2", 1)
    assert result.figures.ceff == pytest.approx(33.0)
    with pytest.raises(FanloadError, match="unknown gate-waveform rule"):
        ceff.effective(driver, ceff.STRONG_SHIELD, 0.05, "fixed")


def test_gate_kick_level_missing_inside_its_extreme_fails():
    results = measured("fall")
    for name in ("ki0_4", "ko0_4", "ki0_3", "ko0_3"):
        results[name] = None
    with pytest.raises(FanloadError, match="lacks its crossing of -6 %"):
        ceff.read_crossings(results, 0, VDD, "fall")


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_a_wire_of_one_ohm_through_both_nodes_is_the_lumped_load(out_edge):
    driver = follower(out_edge)
    wired = ceff.effective(driver, ceff.Pi(3.0, 1e-3, 7.0), 0.05).figures
    lumped = ceff.effective(driver, ceff.Pi(10.0, 0.0, 0.0), 0.05).figures
    for name in ("near_delay", "near_slew", "far_delay", "far_slew", "ceff"):
        assert getattr(wired, name) == pytest.approx(getattr(lumped, name), rel=1e-3)


def test_fine_timing_caps_the_step():
    slow = ceff.fine_timing(CONDS, 1.5, 10.0, 5e3, 0)
    fast = ceff.fine_timing(CONDS, 0.01, 10.0, 5e3, 0)
    assert float(slow["tmax"]) == pytest.approx(1e-12) and float(slow["tstep"]) == pytest.approx(1e-12)
    assert float(fast["tmax"]) < 1e-12


def test_gate_waveform_past_the_measured_grid_fails():
    driver = follower("rise")
    low = ceff.grid(VDD)[0]
    gate = [(0.0, 0.0), (20e-12, 0.0), (30e-12, low - 0.01), (60e-12, VDD)]
    with pytest.raises(FanloadError, match="gate waveform reaches -0.46 V, outside the measured -0.45 to 2.25 V"):
        ceff.solve(driver, ceff.Pi(3.0, 2.0, 7.0), 0.05, gate)
    assert ceff.solve(driver, ceff.Pi(3.0, 2.0, 7.0), 0.05, [(0.0, 0.0), (20e-12, 0.0), (30e-12, low),
                                                              (60e-12, VDD)]).near[0.5] > 0


def test_near_end_past_the_measured_grid_fails():
    # a Miller term of -50 fF on 1 fF kicks the output of a rising gate down past the grid's -0.45 V
    driver = follower("rise")
    volts = ceff.grid(VDD)
    driver.cmiller = Table([volts[0], volts[-1]], [volts[0], volts[-1]], [[-50e-15, -50e-15], [-50e-15, -50e-15]])
    with pytest.raises(FanloadError, match=r"near end reaches -\d\.\d+ V at \d.*outside the measured -0.45 to 2.25 V"):
        ceff.solve(driver, ceff.Pi(1.0, 0.0, 0.0), 0.01, driver.gate(0.01, 1.0))
