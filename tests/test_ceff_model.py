# ------------------------------------------------------------------------
# test_ceff_model.py  State nets, tables and solver of the Ceff driver
# ------------------------------------------------------------------------

import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from fanload import ceff, drive, kit, netlist, ngspice, switch
from fanload import characterize as ch
from fanload.ceff import driver as csm
from fanload.ceff.grid import Grid, Outside
from fanload.model import FanloadError
from switch_inputs import KIT_ION, VOLTAGES

CASES  = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
VDD    = 1.8
CONDS  = ch.Conditions(vdd=VDD, input_mid=0.5, output_mid=0.5, slew_low=0.2, slew_high=0.8, derate=1.0)


# ------------------------------------------------------------------------
# Multilinear tables
# ------------------------------------------------------------------------

COEFFICIENTS = [1.0, 2.0, -3.0, 5.0, 7.0, -11.0, 13.0, 17.0, -19.0, 23.0, 29.0, -31.0, 37.0, 41.0, -43.0, 47.0]


def multilinear(point):
    """A function linear in each axis whose every corner term differs."""
    return sum(c * math.prod(v for v, bit in zip(point, bits) if bit)
               for c, bits in zip(COEFFICIENTS, itertools.product((0, 1), repeat=len(point))))


def made_grid(axes):
    values = np.array([[multilinear(point), -2.0 * multilinear(point)] for point in itertools.product(*axes)])
    return Grid(axes, values.reshape([len(axis) for axis in axes] + [2]))


AXES = [[0.0, 0.5, 1.0, 1.5], [-1.0, 0.0, 1.0], [0.2, 0.5, 0.8, 1.1, 1.4], [2.0, 4.0]]


@pytest.mark.parametrize("dimension", [3, 4])
def test_multilinear_exact_off_the_grid_in_every_axis(dimension):
    grid = made_grid(AXES[:dimension])
    for point in ([0.7, -0.3, 0.65, 2.9][:dimension], [1.37, 0.81, 1.25, 3.7][:dimension]):
        assert grid(point) == pytest.approx([multilinear(point), -2 * multilinear(point)], rel=1e-12)
    # the last interval of every axis at once, and its far corner
    last = [axis[-1] - 0.1 * (axis[-1] - axis[-2]) for axis in AXES[:dimension]]
    assert grid(last)[0] == pytest.approx(multilinear(last), rel=1e-12)
    corner = [axis[-1] for axis in AXES[:dimension]]
    assert grid(corner)[0] == pytest.approx(multilinear(corner), rel=1e-12)


@pytest.mark.parametrize("axis", range(4))
def test_point_past_a_grid_end_is_refused(axis):
    grid = made_grid(AXES)
    for past in (AXES[axis][-1] + 0.01, AXES[axis][0] - 0.01):
        point = [values[1] for values in AXES]
        point[axis] = past
        with pytest.raises(Outside, match="outside the grid"):
            grid(point)


def test_uneven_axis_is_refused():
    with pytest.raises(FanloadError, match="not uniform"):
        Grid([[0.0, 1.0, 3.0]], np.zeros((3, 1)))


# ------------------------------------------------------------------------
# State nets
# ------------------------------------------------------------------------

def kit_structures(name):
    target = drive.kit_target(name, CORNER)
    cell = netlist.read_cell(name)
    model = switch.SwitchModel(cell, VOLTAGES, KIT_ION)
    return {(edge.input, edge.out_edge): csm.find_structure(target, edge, model) for edge in target.edges}


def test_state_nets_of_isobufsrc_4():
    found = kit_structures("sky130_fd_sc_hd__lpflow_isobufsrc_4")
    for edge in ("rise", "fall"):
        sleep = found[("SLEEP", edge)]
        assert sleep.states == ["X", "a_27_297#", "a_419_21#"]
        assert [part.moving for part in sleep.parts] == [("SLEEP", "a_419_21#", "X", "a_27_297#"), ("a_419_21#",)]
        assert found[("A", edge)].parts[1].moving == ("A", "a_419_21#")


def test_state_nets_of_inputiso1p_1_and_clkinvkapwr_8():
    iso = kit_structures("sky130_fd_sc_hd__lpflow_inputiso1p_1")[("A", "fall")]
    assert iso.states == ["X", "a_68_297#"]
    assert [part.moving for part in iso.parts] == [("a_68_297#", "X"), ("A", "a_68_297#")]
    inverter = kit_structures("sky130_fd_sc_hd__lpflow_clkinvkapwr_8")[("A", "rise")]
    assert inverter.states == ["Y"] and inverter.parts[0].moving == ("A", "Y")


def case_target(name):
    from fanload import discover

    cell = netlist.read_cell(name, CASES / "ceff_cells.spice")
    view = discover.discover(cell, VOLTAGES, KIT_ION)
    rails = view.rail_voltages(VDD)
    edges = [edge for arc in view.arcs for out_edge in ("rise", "fall") for edge in ch.arc_edges(arc, out_edge)]
    target = drive.Target(cell.name, cell.ports, cell.text, rails, list(view.inputs), edges, {}, {},
                          kit.corner(CORNER), CONDS, path=cell.path, devices=cell.devices)
    return target, switch.SwitchModel(cell, VOLTAGES, KIT_ION)


def test_closure_adds_a_held_gate_that_moves_and_its_driver():
    # b is the output stage's gate; n1, a gate of b's driver, moves with A, so it and its inverter join
    target, model = case_target("twogates")
    structure = csm.find_structure(target, target.edges[0], model)
    assert structure.states == ["Y", "mid", "b", "n1"]
    assert [part.moving for part in structure.parts] == [("A", "b", "Y", "mid"), ("n1", "b"), ("A", "n1")]
    assert structure.held == {}


def test_five_moving_terminals_are_refused_by_name():
    target, model = case_target("fiveterm")
    edge = next(edge for edge in target.edges if edge.input == "A")
    with pytest.raises(FanloadError, match=r"fiveterm A->Y .* 5 moving terminals \(A, c, Y, m1, m2\)"):
        csm.find_structure(target, edge, model)


def test_input_that_gates_no_modelled_component_fails(monkeypatch):
    # with n1 held at one level by a broken evaluation, the closure never reaches the input
    target, model = case_target("chain3")
    assert [part.moving for part in csm.find_structure(target, target.edges[0], model).parts] == \
        [("n2", "Y"), ("n1", "n2"), ("A", "n1")]
    evaluate = model.evaluate

    def frozen(vector, state=None):
        found = evaluate(vector, state)
        found.values["n1"] = 0
        return found

    monkeypatch.setattr(model, "evaluate", frozen)
    with pytest.raises(FanloadError, match="chain3 A->Y .* the input A gates no modelled component"):
        csm.find_structure(target, target.edges[0], model)


# ------------------------------------------------------------------------
# Table decks
# ------------------------------------------------------------------------

def made_part(moving, states, channel):
    return csm.Part("made", 0, tuple(moving), tuple(states), tuple(channel), (), tuple(moving), (), "")


def test_current_table_read_in_the_deck_order():
    # nested dc: the first terminal is the inner loop; blocks step the third terminal
    part = made_part(["A", "b", "Y"], ["b", "Y"], ["Y"])
    volts = csm.grid(VDD, csm.GRID_POINTS[3])
    results = {}
    for number, third in enumerate(volts):
        results[f"i0_{number}"] = [first + 10 * second + 100 * third for second in volts for first in volts]
    table = csm.current_grid(part, results, VDD)
    for point in ((volts[1], volts[5], volts[9]), (volts[-1], volts[0], volts[3])):
        assert table(point)[0] == pytest.approx(point[0] + 10 * point[1] + 100 * point[2])


def test_capacitance_matrix_read_by_bias_and_terminal():
    part = made_part(["A", "Y"], ["Y"], ["Y"])
    volts = csm.grid(VDD, csm.BIAS_POINTS[2])
    results = {}
    for number, (first, second) in enumerate(itertools.product(volts, repeat=2)):
        results[f"c{number}_0"] = [-(1 + first)]         # A into Y
        results[f"c{number}_1"] = [3 + second]          # Y itself
    table = csm.capacitance_grid(part, results, VDD)
    assert list(table((volts[2], volts[7]))) == pytest.approx([-(1 + volts[2]), 3 + volts[7]])


def test_negative_own_capacitance_fails():
    part = made_part(["Y"], ["Y"], ["Y"])
    results = {f"c{number}_0": [1e-15] for number in range(len(csm.grid(VDD, csm.BIAS_POINTS[1])))}
    results["c4_0"] = [-1e-18]
    with pytest.raises(FanloadError, match="capacitance of Y to itself is -1e-18 F at .* below zero"):
        csm.capacitance_grid(part, results, VDD)
    results["c4_0"] = [0.0]
    assert csm.capacitance_grid(part, results, VDD)([csm.grid(VDD, csm.BIAS_POINTS[1])[4]])[0] == 0.0


def test_singular_capacitance_matrix_gives_no_figures():
    made = resistor_driver(10e3, series=0.48)
    volts = csm.grid(VDD, csm.GRID_POINTS[2])
    made.capacitances[0] = Grid([volts, volts], np.zeros((len(volts), len(volts), 4)))
    result = ceff.effective(made, ceff.Pi(10.0, 0.0, 0.0), 0.05)
    assert result.figures is None and "capacitance matrix is singular" in result.failure


def op_structure():
    edge = ch.ArcEdge("A->Y", "Y", "A", "rise", "fall", ())
    part = made_part(["A", "g", "Y", "s"], ["g", "Y", "s"], ["Y", "s"])
    return csm.Structure("made", edge, ["Y", "s", "g"], [part], {"h": 1})


def test_held_gate_at_the_other_rail_after_the_end_op_fails():
    results = {"start0": 0.0, "start1": 0.48, "start2": 1.8, "start3": 1.8,
               "end0": 1.8, "end1": 1.8, "end2": 0.0, "end3": 0.05}
    with pytest.raises(FanloadError, match="held gate h is at 0.05 V after the end .op"):
        csm.read_op(op_structure(), results, VDD)
    results["end3"] = 1.75
    start, _ = csm.read_op(op_structure(), results, VDD)
    assert start["s"] == 0.48


def test_output_off_its_start_rail_after_the_op_fails():
    results = {"start0": 0.2, "start1": 0.48, "start2": 1.8, "start3": 1.8,
               "end0": 1.8, "end1": 1.8, "end2": 0.0, "end3": 1.8}
    with pytest.raises(FanloadError, match="output is at 0.2 V after the start .op"):
        csm.read_op(op_structure(), results, VDD)


# ------------------------------------------------------------------------
# Solver on hand-made drivers
# ------------------------------------------------------------------------

def resistor_driver(ohms, out_edge="rise", series=None):
    """The output through a linear resistance to its end rail, with no capacitance of its own; with series, a
    floating node of 1 fF on a resistor to the output, started at that voltage."""
    volts = csm.grid(VDD, csm.GRID_POINTS[2])
    end = VDD if out_edge == "rise" else 0.0
    edge = ch.ArcEdge("A->Y", "Y", "A", out_edge, ch.opposite(out_edge), ())
    if series is None:
        part = made_part(["Y"], ["Y"], ["Y"])
        current = Grid([volts], np.array([[(end - v) / ohms] for v in volts]))
        capacitance = Grid([volts], np.zeros((len(volts), 1)))
        states, start = ["Y"], {"Y": VDD - end}
    else:
        part = made_part(["Y", "s"], ["Y", "s"], ["Y", "s"])
        current = Grid([volts, volts], np.array([[[(end - y) / ohms + (s - y) / ohms, (y - s) / ohms]
                                                  for s in volts] for y in volts]))
        capacitance = Grid([volts, volts], np.array([[[0.0, 0.0, 0.0, 1e-15] for _ in volts] for _ in volts]))
        states, start = ["Y", "s"], {"Y": VDD - end, "s": series}
    structure = csm.Structure("made", edge, states, [part], {})
    return csm.Driver(structure, CONDS, [current], [capacitance], start, {net: end for net in states})


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_resistor_to_the_supply_gives_the_exponential(out_edge):
    ohms, farads = 10e3, 10e-15
    waves = ceff.solve(resistor_driver(ohms, out_edge), ceff.Pi(10.0, 0.0, 0.0), 0.05)
    start = VDD if out_edge == "fall" else 0.0
    end = VDD - start
    tau = ohms * farads
    at_tau = waves.voltage("Y", ch.T_EDGE + tau)
    # V(RC) = end + (start - end) / e
    assert at_tau == pytest.approx(end + (start - end) / math.e, rel=1e-3)
    assert waves.near[0.5] - ch.T_EDGE == pytest.approx(tau * math.log(2), rel=1e-3)


def pi_response(rd, c1, r, c2, times):
    """Far and near voltages of a step through rd into C1, R, C2, from the two-pole solution."""
    matrix = np.array([[-(1 / rd + 1 / r) / c1, 1 / (r * c1)], [1 / (r * c2), -1 / (r * c2)]])
    rates, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([-VDD, -VDD]))
    return [VDD + vectors @ (weights * np.exp(rates * t)) for t in times]


def test_two_node_pi_against_its_two_pole_solution():
    ohms = 5e3
    pi = ceff.Pi(3.0, 2.0, 12.0)
    waves = ceff.solve(resistor_driver(ohms), pi, 0.05)
    times = [20e-12, 60e-12, 150e-12]
    for t, (near, far) in zip(times, pi_response(ohms, 3e-15, 2e3, 12e-15, times)):
        assert waves.voltage("Y", ch.T_EDGE + t) == pytest.approx(near, rel=1e-3)
        assert waves.voltage("far", ch.T_EDGE + t) == pytest.approx(far, rel=1e-3)
    # C1 and C2 swapped move the far end's 50 % by twice the 5 % bound and more
    swapped = ceff.solve(resistor_driver(ohms), ceff.Pi(12.0, 2.0, 3.0), 0.05)
    assert abs(swapped.far[0.5] - waves.far[0.5]) > 0.1 * (waves.far[0.5] - ch.T_EDGE)


def test_ceff_read_from_the_waveforms_against_the_charge_match():
    waves = ceff.solve(resistor_driver(5e3), ceff.Pi(3.0, 2.0, 12.0), 0.05)
    found = ceff.figures(CONDS, ceff.Pi(3.0, 2.0, 12.0), 0.05, waves)
    share = (waves.voltage("far", waves.near[0.5]) - 0.0) / VDD
    assert found.ceff == pytest.approx(3.0 + 12.0 * share / 0.5)
    assert 3.0 < found.ceff < 15.0


def test_floating_series_node_starts_at_its_op_voltage():
    waves = ceff.solve(resistor_driver(10e3, series=0.48), ceff.Pi(10.0, 0.0, 0.0), 0.05)
    assert waves.voltage("s", ch.T_EDGE) == pytest.approx(0.48, abs=1e-9)


def test_state_that_leaves_its_grid_gives_no_figures():
    made = resistor_driver(10e3)
    volts = csm.grid(VDD, csm.GRID_POINTS[2])
    # a current out of the rising output drives it below ground and off the grid
    made.currents[0] = Grid([volts], np.array([[-1e-3] for _ in volts]))
    result = ceff.effective(made, ceff.Pi(10.0, 0.0, 0.0), 0.05)
    assert result.figures is None and "outside the measured" in result.failure


# ------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------

def star_target():
    """rcstar as a three-terminal component: A and B drive Y through resistors and capacitors."""
    ports, text = drive.read_subckt(CASES / "ceff_cells.spice", "rcstar")
    edge = ch.ArcEdge("A->Y", "Y", "A", "rise", "rise", ())
    target = drive.Target("rcstar", ports, text, {"VGND": 0.0}, ["A", "B"], [edge], {}, {}, kit.corner(CORNER),
                          CONDS, path=str(CASES / "ceff_cells.spice"))
    part = csm.Part("rcstar", 0, ("A", "B", "Y"), ("B", "Y"), ("Y",), (), tuple(ports), (), text)
    structure = csm.Structure("rcstar", edge, ["Y", "B"], [part], {})
    return target, structure, part


@pytest.mark.ngspice
def test_three_terminal_tables_against_a_hand_calculation():
    target, structure, part = star_target()
    dc, ac = ngspice.run([csm.dc_run(target, structure, part), csm.ac_run(target, structure, part)], jobs=2)
    current = csm.current_grid(part, dc, VDD)
    capacitance = csm.capacitance_grid(part, ac, VDD)
    for a, b, y in ((0.3, 1.2, 0.6), (1.8, 0.0, 0.9), (-0.2, 2.1, 1.35)):
        # current into Y from the star: (A - Y) / 10k + (B - Y) / 20k - Y / 40k
        assert current((a, b, y))[0] == pytest.approx((a - y) / 10e3 + (b - y) / 20e3 - y / 40e3, rel=1e-4)
        # rows B and Y, columns A, B and Y: 2 fF A to Y, 3 fF B to Y, 5 fF Y to ground, 7 fF B to ground
        assert capacitance((a, b, y)) * 1e15 == pytest.approx([0.0, 10.0, -3.0, -2.0, -3.0, 10.0], abs=1e-4)


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_a_wire_of_one_ohm_through_both_nodes_is_the_lumped_load(out_edge):
    made = resistor_driver(10e3, out_edge)
    wired = ceff.effective(made, ceff.Pi(3.0, 1e-3, 7.0), 0.05).figures
    lumped = ceff.effective(made, ceff.Pi(10.0, 0.0, 0.0), 0.05).figures
    for name in ("near_delay", "near_slew", "far_delay", "far_slew", "ceff"):
        assert getattr(wired, name) == pytest.approx(getattr(lumped, name), rel=1e-3)


@pytest.mark.ngspice
def test_four_terminal_tables_against_a_hand_calculation():
    # every terminal has its own conductance and capacitance to Y, so a swapped axis fails
    ports, text = drive.read_subckt(CASES / "ceff_cells.spice", "rcquad")
    edge = ch.ArcEdge("A->Y", "Y", "A", "rise", "rise", ())
    target = drive.Target("rcquad", ports, text, {"VGND": 0.0}, ["A", "B", "Z"], [edge], {}, {}, kit.corner(CORNER),
                          CONDS, path=str(CASES / "ceff_cells.spice"))
    part = csm.Part("rcquad", 0, ("A", "B", "Y", "Z"), ("B", "Y", "Z"), ("Y", "Z"), (), tuple(ports), (), text)
    structure = csm.Structure("rcquad", edge, ["Y", "B", "Z"], [part], {})
    dc, ac = ngspice.run([csm.dc_run(target, structure, part), csm.ac_run(target, structure, part)], jobs=2)
    current = csm.current_grid(part, dc, VDD)
    capacitance = csm.capacitance_grid(part, ac, VDD)
    for a, b, y, z in ((0.3, 1.2, 0.6, 1.65), (1.8, 0.0, 0.9, -0.3), (-0.15, 2.1, 1.35, 0.45)):
        into_y = (a - y) / 10e3 + (b - y) / 20e3 - y / 40e3 + (z - y) / 5e3
        assert current((a, b, y, z)) == pytest.approx([into_y, (y - z) / 5e3], rel=1e-4)
        # rows B, Y and Z; columns A, B, Y and Z
        assert capacitance((a, b, y, z)) * 1e15 == pytest.approx(
            [0.0, 10.0, -3.0, 0.0, -2.0, -3.0, 21.0, -11.0, 0.0, 0.0, -11.0, 11.0], abs=1e-4)
