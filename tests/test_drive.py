# ------------------------------------------------------------------------
# test_drive.py  On-resistance, load fit and width contrast
# ------------------------------------------------------------------------

import json
import math
import subprocess
from pathlib import Path

import pytest

from fanload import characterize as ch
from fanload import cli, drive, kit, netlist, ngspice
from fanload.model import FanloadError
from switch_inputs import KIT_ION, VOLTAGES

CASES  = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
CONDS  = ch.Conditions(vdd=1.8, input_mid=0.5, output_mid=0.5, slew_low=0.2, slew_high=0.8, derate=1.0)


def case_target(name, rails, inputs, edges, stages, gates=None):
    ports, text = drive.read_subckt(CASES / "drive_cells.spice", name)
    return drive.Target(name, ports, text, rails, inputs, edges, stages, gates or {}, kit.corner(CORNER), CONDS,
                        models="test", path=str(CASES / "drive_cells.spice"))


def pull_edges(out_edge):
    return [ch.ArcEdge("A->Y", "Y", "A", out_edge, ch.opposite(out_edge), ())]


def driver_edges():
    return [ch.ArcEdge("A->Y", "Y", "A", edge, edge, ()) for edge in ("rise", "fall")]


def line(slope, intercept, bumps=None):
    bumps = bumps or {}
    return {load: slope * load + intercept + bumps.get(load, 0.0) for load in drive.LOADS}


# ------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------

def test_fit_of_a_straight_line():
    fit = drive.fit_line(line(2.5, 4.0))
    assert fit.slope == pytest.approx(2.5)
    assert fit.intercept == pytest.approx(4.0)
    assert fit.r_squared == pytest.approx(1.0)
    assert abs(fit.residual) < 1e-9


def test_fit_against_hand_least_squares():
    # loads 0 5 10 20 40, delays 1 2 4 5 9: mean load 15, mean delay 4.2, Sxx = 1000,
    # Sxy = 195, so slope 0.195, intercept 1.275, residuals -0.275 -0.25 0.775 -0.175 -0.075
    # (sum of squares 0.775) and total sum of squares 38.8
    fit = drive.fit_line(dict(zip(drive.LOADS, (1.0, 2.0, 4.0, 5.0, 9.0))))
    assert fit.slope == pytest.approx(0.195)
    assert fit.intercept == pytest.approx(1.275)
    assert (fit.residual, fit.residual_load) == (pytest.approx(0.775), 10.0)
    assert fit.r_squared == pytest.approx(1 - 0.775 / 38.8)


@pytest.mark.parametrize("residuals, value, load", [
    ([0.0, 1.5, -2.5, 0.5, 0.1], -2.5, 10.0),
    ([0.1, 0.5, -2.5, 1.5, 0.0], -2.5, 10.0),
    ([0.0, -2.5, 1.5, 0.5, 0.1], -2.5, 5.0),
    ([0.0, 2.5, -1.5, 0.5, 0.1], 2.5, 5.0),
    ([0.0, 2.0, -2.0, 0.5, 0.1], 2.0, 5.0),
    ([0.0, -2.0, 2.0, 0.5, 0.1], -2.0, 5.0),
])
def test_largest_residual_in_both_orders(residuals, value, load):
    assert drive.largest_residual(list(drive.LOADS), residuals) == (value, load)


def test_fit_with_a_missing_load_fails():
    delays = line(2.0, 1.0)
    del delays[20.0]
    with pytest.raises(FanloadError, match="20 fF"):
        drive.fit_line(delays)
    delays[20.0] = None
    with pytest.raises(FanloadError, match="20 fF"):
        drive.fit_line(delays)


def test_fit_with_a_delay_not_finite_fails():
    with pytest.raises(FanloadError, match="not finite"):
        drive.fit_line(line(2.0, 1.0, {10.0: math.nan}))
    with pytest.raises(FanloadError, match="not finite"):
        drive.fit_line(line(2.0, 1.0, {40.0: math.inf}))


def test_fit_with_a_load_outside_the_sweep_fails():
    delays = line(2.0, 1.0)
    delays[80.0] = 161.0
    with pytest.raises(FanloadError, match="outside the sweep"):
        drive.fit_line(delays)


def with_ratios(out_edge, ratios):
    target = case_target("rdriver", {}, ["A"], driver_edges(), {"Y": ["R1"]})
    edge = next(edge for edge in target.edges if edge.out_edge == out_edge)
    return [drive.EdgeDrive(target, edge, 1e-4, 10.0, {}, {}, drive.Fit(ratio * 6.9, 0.0, 1.0, 0.0, 0.0))
            for ratio in ratios]


@pytest.mark.parametrize("order", [1, -1])
def test_class_ratios_least_median_greatest_in_both_orders(order):
    items = with_ratios("rise", [1.5, 1.2, 2.0][::order]) + with_ratios("fall", [1.1, 2.4, 1.3, 1.9][::order])
    assert drive.class_rows(items) == [["combinational rise", "3", "1.20", "1.50", "2.00"],
                                       ["combinational fall", "4", "1.10", "1.60", "2.40"]]


def test_contrast_of_a_zero_delay_is_not_a_number():
    item = with_ratios("rise", [1.0])[0]
    item.delays, item.doubled = {0.0: 0.0, 40.0: 277.2}, {0.0: 0.0, 40.0: 138.6}
    assert item.contrast(40.0) == pytest.approx(0.5)
    assert drive.contrast_row(item)[-6:] == ["0.00", "0.00", "-", "277.20", "138.60", "0.500"]


# ------------------------------------------------------------------------
# On-resistance limits and netlist copy
# ------------------------------------------------------------------------

def test_current_just_past_the_limit():
    target = case_target("rpulldown", {"VPWR": 1.8, "VGND": 0.0}, ["A"], pull_edges("fall"), {"Y": ["R1"]})
    edge = target.edges[0]
    assert drive.on_resistance(target, edge, -1.1e-9) == pytest.approx(0.9 / 1.1e-9 / 1e3)
    with pytest.raises(FanloadError, match=r"rpulldown arc A->Y fall at A=1 .*nothing conducts"):
        drive.on_resistance(target, edge, -0.9e-9)
    with pytest.raises(FanloadError, match="nothing conducts"):
        drive.on_resistance(target, edge, math.nan)


@pytest.mark.parametrize("out_edge, current", [("fall", 1e-4), ("rise", -1e-4)])
def test_current_the_wrong_way_fails(out_edge, current):
    target = case_target("rpulldown", {"VPWR": 1.8, "VGND": 0.0}, ["A"], pull_edges(out_edge), {"Y": ["R1"]})
    with pytest.raises(FanloadError, match="wrong way"):
        drive.on_resistance(target, target.edges[0], current)
    assert drive.on_resistance(target, target.edges[0], -current) == pytest.approx(9.0)


@pytest.mark.parametrize("voltage, fails", [(0.0179, False), (0.0181, True), (1.7821, False), (1.7819, True),
                                             (0.9, True)])
def test_output_stage_gate_just_past_the_rail_band(voltage, fails):
    target = case_target("nopulldown", {"VPWR": 1.8, "VGND": 0.0}, ["A"], pull_edges("fall"), {"Y": ["XP"]},
                         {"Y": ["A"]})
    results = {"gate_0_0": voltage, "iout_0": -1e-4}
    if fails:
        with pytest.raises(FanloadError, match="output-stage gate A sits at"):
            drive.off_rail(target, target.edges[0], results, 0)
    else:
        drive.off_rail(target, target.edges[0], results, 0)


def test_output_stage_is_the_component_on_the_output():
    cell = netlist.read_cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_2")
    stages = drive.output_stages(cell, set(VOLTAGES), KIT_ION, ["X"])
    assert stages["X"] and all("X" in (device.drain, device.source) for device in stages["X"])
    inner = [device for device in cell.devices if device not in stages["X"]]
    assert inner and all("X" not in (device.drain, device.source, device.gate) for device in inner)
    assert drive.gate_nets(stages["X"], {"VGND": 0.0, "KAPWR": 1.8}) == sorted({d.gate for d in stages["X"]})


def test_end_vector_needs_every_input():
    target = case_target("rpulldown", {"VPWR": 1.8, "VGND": 0.0}, ["A", "B"], pull_edges("fall"), {"Y": ["R1"]})
    with pytest.raises(FanloadError, match="sets no level on B"):
        drive.end_vector(target, target.edges[0])


def test_doubled_places_each_named_instance_twice():
    _, text = drive.read_subckt(CASES / "drive_cells.spice", "rdriver")
    twice = drive.doubled(text, ["r1"])
    assert twice.splitlines()[1:3] == ["R1 A Y 10k", "R1_par A Y 10k"]
    with pytest.raises(FanloadError, match="xmissing"):
        drive.doubled(text, ["R1", "XMISSING"])


# ------------------------------------------------------------------------
# Hand figures against ngspice
# ------------------------------------------------------------------------

@pytest.mark.ngspice
def test_resistor_pull_down_is_its_on_resistance():
    target = case_target("rpulldown", {"VPWR": 1.8, "VGND": 0.0}, ["A"], pull_edges("fall"), {"Y": ["R1"]})
    results = ngspice.run([drive.ron_run(target)], jobs=1)[0]
    assert drive.on_resistance(target, target.edges[0], results["iout_0"]) == pytest.approx(10.0, rel=0.005)


@pytest.mark.ngspice
def test_end_vector_that_conducts_nothing_fails():
    target = case_target("nopulldown", {"VPWR": 1.8, "VGND": 0.0}, ["A"], pull_edges("fall"), {"Y": ["XP"]},
                         {"Y": ["A"]})
    with pytest.raises(FanloadError, match=r"nopulldown arc A->Y fall at A=1 .*nothing conducts"):
        drive.drive([target], jobs=1)


@pytest.mark.ngspice
def test_ideal_driver_slope_and_width_contrast():
    target = case_target("rdriver", {}, ["A"], driver_edges(), {"Y": ["R1"]})
    found = drive.drive([target], jobs=2)
    assert [item.edge.out_edge for item in found] == ["rise", "fall"]
    for item in found:
        assert item.r_on == pytest.approx(10.0, rel=0.005)
        assert item.fit.slope == pytest.approx(math.log(2) * 10.0, rel=0.01)
        assert abs(item.fit.intercept) < 0.5
        doubled_slope = (item.doubled[40.0] - item.doubled[0.0]) / 40.0
        assert doubled_slope == pytest.approx(item.fit.slope / 2, rel=0.01)


def fault_on_resistances():
    """R_on of clkinvkapwr_1 by output edge, on the kit's netlist and on the pull-down length fault's."""
    subprocess.run(["bash", "tests/faults/pulldown_length_netlist.sh"], check=True)
    name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
    targets = [drive.kit_target(name, CORNER), drive.kit_target(name, CORNER, "build/faults/pulldown_length.spice")]
    found = []
    for target, results in zip(targets, ngspice.run([drive.ron_run(target) for target in targets], jobs=2)):
        found.append({edge.out_edge: drive.on_resistance(target, edge, results[f"iout_{k}"])
                      for k, edge in enumerate(target.edges)})
    return found


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: the fall R_on rises 1.28 times (5.47 to 7.02 kohm at tt), "
                                       "not 1.6, because the 0.42/0.15 nfet is velocity-saturated at half supply")
def test_pulldown_length_fault_raises_the_fall_on_resistance_1_6_times():
    plain, longer = fault_on_resistances()
    assert longer["fall"] >= 1.6 * plain["fall"]


@pytest.mark.ngspice
def test_pulldown_length_fault_moves_the_fall_on_resistance_only():
    plain, longer = fault_on_resistances()
    assert longer["fall"] > 1.2 * plain["fall"]
    assert longer["rise"] == pytest.approx(plain["rise"], rel=1e-3)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def test_unknown_corner_exits_2(capsys):
    assert cli.main(["drive", "lpflow_clkinvkapwr_1", "--corner", "nokit"]) == 2
    assert "tt_025C_1v80 (tt)" in capsys.readouterr().err


@pytest.mark.ngspice
def test_corner_by_model_section_gives_the_same_figures(capsys):
    figures = []
    for corner in ("tt", "tt_025C_1v80"):
        assert cli.main(["drive", "lpflow_clkinvkapwr_1", "--corner", corner, "--json", "--jobs", "2"]) == 0
        figures.append(json.loads(capsys.readouterr().out))
    assert figures[0] == figures[1]
    assert {item["output_edge"] for item in figures[0]} == {"rise", "fall"}
    assert all(item["corner"] == "tt_025C_1v80" for item in figures[0])
