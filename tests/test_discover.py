# ------------------------------------------------------------------------
# test_discover.py  Liberty expressions and cell discovery
# ------------------------------------------------------------------------

import dataclasses
import itertools
import json
from pathlib import Path

import pytest

from fanload import logic, netlist
from fanload.discover import discover, format_view
from fanload.model import Cell, FanloadError

CASES = Path(__file__).parent / "cases"

# Names of the kit's voltage_map
VOLTAGES = {"VSS", "KAPWR", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR", "VPWRIN"}

# Rounded tt figures of on_current_per_square, A per square
KIT_ION = {
    "sky130_fd_pr__nfet_01v8":         59e-6,
    "sky130_fd_pr__special_nfet_01v8": 69e-6,
    "sky130_fd_pr__pfet_01v8_hvt":     16.5e-6,
}
EQUAL_ION = {"sky130_fd_pr__nfet_01v8": 1e-4, "sky130_fd_pr__pfet_01v8_hvt": 1e-4}


def kit_view(name):
    return discover(netlist.read_cell(name), VOLTAGES, KIT_ION)


def case_view(name, path):
    return discover(netlist.read_cell(name, CASES / path), VOLTAGES, EQUAL_ION)


# ------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------

@pytest.mark.parametrize("text, vector, value", [
    ("!A",          {"A": 0},                 1),
    ("A'",          {"A": 1},                 0),
    ("(A&B)'",      {"A": 1, "B": 1},         0),
    ("A*B",         {"A": 1, "B": 0},         0),
    ("A+B",         {"A": 0, "B": 1},         1),
    ("A|B&C",       {"A": 1, "B": 0, "C": 0}, 1),
    ("A^B&C",       {"A": 1, "B": 0, "C": 0}, 0),
    ("A^(B&C)",     {"A": 1, "B": 0, "C": 0}, 1),
    ('"(A) | (0)"', {"A": 1},                 1),
    ("1&!0",        {},                       1),
])
def test_expression_evaluates(text, vector, value):
    assert logic.parse(text).evaluate(vector) == value


def test_equivalence_by_truth_table():
    assert logic.equivalent("(SLEEP_B&A)", "(A&SLEEP_B)")
    assert logic.equivalent("(A) | (SLEEP)", "!(!A*SLEEP')")
    assert not logic.equivalent("(A&SLEEP_B)", "(A) | (SLEEP_B)")
    assert not logic.equivalent("A", "A&B")


@pytest.mark.parametrize("text", ["A&&B", "(A", "A|", "A B", "2"])
def test_garbled_expression_fails(text):
    with pytest.raises(FanloadError, match="cannot read Liberty expression"):
        logic.parse(text)


def test_expression_needs_every_name():
    with pytest.raises(FanloadError, match="needs a value for B"):
        logic.parse("A&B").evaluate({"A": 1})


# ------------------------------------------------------------------------
# Minimisation
# ------------------------------------------------------------------------

def test_minimise_in_kit_style():
    assert logic.minimise(["A", "SLEEP"], [(0, 1), (1, 0), (1, 1)]) == "(A) | (SLEEP)"
    assert logic.minimise(["A", "SLEEP_B"], [(1, 1)]) == "(A&SLEEP_B)"
    assert logic.minimise(["A"], [(0,)]) == "(!A)"
    assert logic.minimise(["A", "B"], []) == "0"
    assert logic.minimise(["A", "B"], [(0, 0), (0, 1), (1, 0), (1, 1)]) == "1"


def test_minimise_is_exact_on_a_known_cover():
    ones = [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1)]
    found = logic.minimise(["A", "B", "C"], ones)
    assert found.count("(") == 3
    assert logic.truth_table(found, ["A", "B", "C"]) == [1, 1, 1, 0, 1, 0, 1, 1]


def test_minimise_input_limit():
    six = ["A", "B", "C", "D", "E", "F"]
    ones = [bits for bits in itertools.product((0, 1), repeat=6) if sum(bits) % 2]
    found = logic.minimise(six, ones)
    assert found.count("(") == 32
    assert logic.truth_table(found, six) == [sum(bits) % 2 for bits in itertools.product((0, 1), repeat=6)]
    with pytest.raises(FanloadError, match="over 7 inputs"):
        logic.minimise(six + ["G"], [(1,) * 7])


def test_minimise_rejects_garbled_vector():
    with pytest.raises(FanloadError, match="does not fit"):
        logic.minimise(["A", "B"], [(1, 2)])


# ------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------

def test_inputiso1p():
    view = kit_view("lpflow_inputiso1p_1")
    assert view.inputs == ["A", "SLEEP"] and view.outputs == ["X"]
    assert view.functions == {"X": "(A) | (SLEEP)"}
    assert view.is_isolation and not view.always_on
    assert (view.pins["SLEEP"].isolation, view.pins["SLEEP"].clamp) == ("enable", 1)
    assert view.pins["A"].isolation == "data"
    assert any("SLEEP taken as the isolation enable by pin name" in note for note in view.notes)
    arcs = {(arc.related_pin, arc.timing_sense, arc.when) for arc in view.arcs}
    assert arcs == {("A", "positive_unate", "(!SLEEP)"), ("SLEEP", "positive_unate", "(!A)")}


def test_inputiso0n():
    view = kit_view("lpflow_inputiso0n_1")
    assert view.functions == {"X": "(A&SLEEP_B)"}
    assert logic.equivalent(view.functions["X"], "(SLEEP_B&A)")
    assert view.is_isolation
    assert (view.pins["SLEEP_B"].isolation, view.pins["SLEEP_B"].clamp) == ("enable", 0)
    assert view.truth["X"] == {"A=0 SLEEP_B=0": 0, "A=0 SLEEP_B=1": 0, "A=1 SLEEP_B=0": 0, "A=1 SLEEP_B=1": 1}
    for pin in view.pins.values():
        assert (pin.related_power, pin.related_ground) == ("VPWR", "VGND")


def test_clkbufkapwr():
    view = kit_view("lpflow_clkbufkapwr_2")
    assert view.functions == {"X": "(A)"}
    assert view.always_on and not view.is_isolation
    assert view.pg_pins["KAPWR"].pg_type == "backup_power"
    assert view.pg_pins["VPWR"].pg_type == "primary_power" and not view.pg_pins["VPWR"].used
    assert any(note.startswith("VPWR") for note in view.notes)
    assert (view.pins["X"].related_power, view.pins["A"].related_power) == ("KAPWR", "KAPWR")
    (arc,) = view.arcs
    assert (arc.related_pin, arc.timing_sense, arc.when, arc.vectors) == ("A", "positive_unate", "", [{}])


def test_enable_choice_does_not_follow_port_order():
    cell = netlist.read_cell("lpflow_inputiso1p_1")
    swapped = Cell(cell.name, ["SLEEP", "A"] + cell.ports[2:], cell.devices, cell.text, cell.path)
    view = discover(swapped, VOLTAGES, KIT_ION)
    assert view.inputs == ["SLEEP", "A"]
    assert view.pins["SLEEP"].isolation == "enable" and view.pins["A"].isolation == "data"


def test_non_unate_input_gets_one_arc_per_sense():
    view = kit_view("xor2_1")
    arcs = {(arc.related_pin, arc.timing_sense): arc.when for arc in view.arcs}
    assert arcs == {("A", "positive_unate"): "(!B)", ("A", "negative_unate"): "(B)",
                    ("B", "positive_unate"): "(!A)", ("B", "negative_unate"): "(A)"}


# ------------------------------------------------------------------------
# Case netlists
# ------------------------------------------------------------------------

def test_nand2():
    view = case_view("nand2", "nand2.spice")
    assert view.functions == {"Y": "(!A) | (!B)"}
    assert [(arc.related_pin, arc.timing_sense, arc.when, arc.vectors) for arc in view.arcs] == [
        ("A", "negative_unate", "(B)", [{"B": 1}]),
        ("B", "negative_unate", "(A)", [{"A": 1}]),
    ]
    assert not view.is_isolation
    assert any("no isolation pins" in note for note in view.notes)


def test_two_power_domains_not_supported_yet():
    cell = netlist.read_cell("nand2", CASES / "nand2.spice")
    cell.ports.insert(2, "KAPWR")
    cell.devices[1] = dataclasses.replace(cell.devices[1], drain="KAPWR")
    with pytest.raises(FanloadError, match=r"pin A of nand2 is related to several power pins \(KAPWR, VPWR\)"):
        discover(cell, VOLTAGES, EQUAL_ION)


def test_fight_names_vector_and_sides():
    with pytest.raises(FanloadError, match=r"fights on Y at A=0 B=1: pull-up through XP0 .* pull-down through XN0"):
        case_view("fight_up_below", "fights.spice")


def test_three_state_not_supported_yet():
    with pytest.raises(FanloadError, match="three-state outputs are not supported yet"):
        case_view("tristate_inverter", "tristate_inverter.spice")


def test_latch_not_supported_yet():
    with pytest.raises(FanloadError, match="holds its state on Q at S_B=1 R_B=1: latches are not supported yet"):
        case_view("sr_latch", "loops.spice")


# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

def test_format_view_columns():
    text = format_view(kit_view("lpflow_inputiso1p_1"))
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith("pin ") and "direction" in line)
    sleep = next(line for line in lines if line.startswith("SLEEP "))
    assert sleep.index("input") == header.index("direction")
    assert sleep.index("enable") == header.index("isolation")
    assert "X       (A) | (SLEEP)" in text
    assert "X    A            combinational  positive_unate  (!SLEEP)" in text


def test_view_json():
    data = json.loads(json.dumps(kit_view("lpflow_clkbufkapwr_2").to_json()))
    assert data["functions"] == {"X": "(A)"} and data["always_on"] is True
