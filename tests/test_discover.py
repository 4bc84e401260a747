# ------------------------------------------------------------------------
# test_discover.py  Liberty expressions and cell discovery
# ------------------------------------------------------------------------

import dataclasses
import itertools
import json

import pytest

from fanload import cli, drive, library, logic, netlist, ngspice
from fanload.discover import discover, format_view
from fanload.model import Cell, FanloadError, Latch
from switch_inputs import CASES, EQUAL_ION, KIT_ION, VOLTAGES, kit_view


def case_view(name, path):
    return discover(netlist.read_cell(name, CASES / path), VOLTAGES, EQUAL_ION)


def renamed_input(cell, old, new):
    """Copy of a cell with one input port renamed on its port list and gates."""
    return Cell(cell.name, [new if port == old else port for port in cell.ports],
                [dataclasses.replace(device, gate=new if device.gate == old else device.gate)
                 for device in cell.devices], cell.text, cell.path)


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


def test_minimise_with_dont_cares():
    assert logic.minimise(["A", "B"], [(0, 0)]) == "(!A&!B)"
    assert logic.minimise(["A", "B"], [(0, 0)], [(0, 1)]) == "(!A)"
    assert logic.minimise(["A", "B"], [(0, 0)], [(0, 1), (1, 0), (1, 1)]) == "1"
    assert logic.minimise(["A", "B"], [], [(0, 1)]) == "0"


def test_minimise_rejects_a_vector_both_one_and_free():
    with pytest.raises(FanloadError, match="both ones and don't-cares"):
        logic.minimise(["A", "B"], [(0, 0)], [(0, 0)])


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
    assert "SLEEP taken as the isolation enable by pin name; it clamps X to 1 while it is 1" in view.notes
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
    assert not view.is_isolation and view.notes == []


@pytest.mark.parametrize("name, isolation, asserted, clamp", [
    ("SLEEP_B", True,  0,    1),
    ("SLEEP",   False, None, None),
])
def test_sleep_pin_must_clamp_at_its_named_level(name, isolation, asserted, clamp):
    # In a NAND the renamed input clamps Y to 1 while it is 0, the level that SLEEP_B names and SLEEP does not.
    view = discover(renamed_input(netlist.read_cell("nand2", CASES / "nand2.spice"), "B", name),
                    VOLTAGES, EQUAL_ION)
    assert view.is_isolation == isolation
    assert (view.pins[name].asserted, view.pins[name].clamp) == (asserted, clamp)
    if not isolation:
        assert any("does not clamp Y while it is 1" in note for note in view.notes)


def test_clamp_must_hold_with_the_data_at_x():
    view = case_view("clamp_through_data", "isolation.spice")
    assert view.functions == {"Y": "(!SLEEP)"} and not view.is_isolation
    assert any("not with the other inputs at X (Y is X)" in note for note in view.notes)


def test_kit_isolation_cells_clamp_with_the_data_at_x():
    for name, clamp in (("lpflow_inputiso1p_1", 1), ("lpflow_inputiso0n_1", 0), ("lpflow_isobufsrc_4", 0)):
        view = kit_view(name)
        enable = next(pin for pin in view.pins.values() if pin.isolation == "enable")
        assert view.is_isolation and enable.clamp == clamp


def test_clamping_input_without_a_sleep_name_is_no_enable():
    view = kit_view("a21o_1")
    assert not view.is_isolation and all(pin.isolation == "" for pin in view.pins.values())


def test_two_power_domains_not_supported_yet():
    cell = netlist.read_cell("nand2", CASES / "nand2.spice")
    cell.ports.insert(2, "KAPWR")
    cell.devices[1] = dataclasses.replace(cell.devices[1], drain="KAPWR")
    with pytest.raises(FanloadError, match=r"pin A of nand2 is related to several power pins \(KAPWR, VPWR\)"):
        discover(cell, VOLTAGES, EQUAL_ION)


def test_fight_names_vector_and_sides():
    with pytest.raises(FanloadError, match=r"fights on Y at A=0 B=1: pull-up through XP0 .* pull-down through XN0"):
        case_view("fight_up_below", "fights.spice")


def test_output_floating_for_every_vector_fails():
    with pytest.raises(FanloadError, match="float_always output Y floats for every input vector"):
        case_view("float_always", "three_state.spice")


@pytest.mark.ngspice
def test_discover_cell_on_plain_pfet(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "BUILD", tmp_path)
    assert cli.main(["discover", "foo", "--netlist", str(CASES / "plain_pfet.spice"), "--json"]) == 0
    view = json.loads(capsys.readouterr().out)
    assert view["functions"] == {"Y": "(!A)"}
    assert [(arc["related_pin"], arc["timing_sense"]) for arc in view["arcs"]] == [("A", "negative_unate")]


# ------------------------------------------------------------------------
# Latches
# ------------------------------------------------------------------------

def _arcs(view):
    return [(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when, arc.related_output_pin, arc.pulse)
            for arc in view.arcs]


def test_inputisolatch():
    view = kit_view("lpflow_inputisolatch_1")
    assert view.latch == Latch("IQ", "IQ_N", "SLEEP_B", "D", "a_476_47#", True)
    assert view.functions == {"Q": "(IQ)"}
    assert _arcs(view) == [
        ("Q", "D", "combinational", "positive_unate", "(SLEEP_B)", "", ""),
        ("Q", "SLEEP_B", "rising_edge", "non_unate", "", "", ""),
        ("D", "SLEEP_B", "setup_falling", "", "", "", ""),
        ("D", "SLEEP_B", "hold_falling", "", "", "", ""),
        ("SLEEP_B", "SLEEP_B", "min_pulse_width", "", "", "Q", "high"),
    ]
    assert view.arcs[0].vectors == [{"SLEEP_B": 1}]
    assert sorted(view.arcs[1].vectors, key=str) == [{"D": 0, "IQ": 1}, {"D": 1, "IQ": 0}]
    assert view.is_isolation and view.pins["SLEEP_B"].clock and not view.pins["D"].clock
    assert (view.pins["SLEEP_B"].isolation, view.pins["SLEEP_B"].asserted, view.pins["SLEEP_B"].clamp) == \
        ("enable", 0, None)
    assert view.pins["D"].isolation == "data"
    assert view.truth["Q"]["D=1 SLEEP_B=0 IQ=0"] == 0 and view.truth["Q"]["D=1 SLEEP_B=1 IQ=0"] == 1


def test_latch_enabled_low():
    view = case_view("latch_low", "latches.spice")
    assert (view.latch.enable, view.latch.data_in) == ("!GATE_N", "D")
    assert _arcs(view) == [
        ("Q", "D", "combinational", "positive_unate", "(!GATE_N)", "", ""),
        ("Q", "GATE_N", "falling_edge", "non_unate", "", "", ""),
        ("D", "GATE_N", "setup_rising", "", "", "", ""),
        ("D", "GATE_N", "hold_rising", "", "", "", ""),
        ("GATE_N", "GATE_N", "min_pulse_width", "", "", "Q", "low"),
    ]
    assert view.pins["GATE_N"].clock


def test_latch_output_from_the_complement():
    view = case_view("latch_inverted", "latches.spice")
    assert view.functions == {"Q_N": "IQ_N"}
    assert _arcs(view)[0] == ("Q_N", "D", "combinational", "negative_unate", "(G)", "", "")


def test_latch_isolation_only_by_sleep_name():
    plain = case_view("latch_high", "latches.spice")
    assert not plain.is_isolation and plain.pins["G"].isolation == ""

    cell = netlist.read_cell("latch_high", CASES / "latches.spice")
    view = discover(renamed_input(cell, "G", "SLEEP_B"), VOLTAGES, EQUAL_ION)
    assert view.is_isolation and view.pins["SLEEP_B"].isolation == "enable" and view.pins["D"].isolation == "data"

    # Named SLEEP, the same latch is transparent while the name says it isolates.
    view = discover(renamed_input(cell, "G", "SLEEP"), VOLTAGES, EQUAL_ION)
    assert not view.is_isolation and view.pins["SLEEP"].isolation == "" and view.pins["SLEEP"].clock
    assert any("transparent while it is 1" in note for note in view.notes)


def test_latch_loop_without_enable_fails():
    with pytest.raises(FanloadError, match="storage loop through S, SB of loop_no_enable holds for every input "
                                           "vector: it has no enable"):
        case_view("loop_no_enable", "latches.spice")


def test_latch_enabled_by_two_pins_fails():
    with pytest.raises(FanloadError, match=r"driven where \(!S_B\) \| \(!R_B\); only a latch enabled by one pin"):
        case_view("sr_latch", "loops.spice")


def test_keeper_latch_just_above_the_ratio():
    view = case_view("keeper_above", "latches.spice")
    assert (view.latch.enable, view.latch.data_in) == ("G", "D")


@pytest.mark.parametrize("name, text", [
    ("keeper_strong_up",   r"fights on S at D=1 G=1 S=1: pull-up through XP4 .* pull-down through XN0, XN2"),
    ("keeper_strong_down", r"fights on S at D=0 G=1 S=0: pull-up through XN2, XP0 .* pull-down through XN4"),
])
def test_keeper_latch_just_below_the_ratio_fails(name, text):
    with pytest.raises(FanloadError, match=text):
        case_view(name, "latches.spice")


# ------------------------------------------------------------------------
# Three-state outputs
# ------------------------------------------------------------------------

def test_einvp():
    view = kit_view("einvp_1")
    assert view.functions == {"Z": "(!A)"} and view.pins["Z"].three_state == "(!TE)"
    assert [(arc.related_pin, arc.timing_type, arc.timing_sense, arc.when) for arc in view.arcs] == [
        ("A", "combinational", "negative_unate", "(TE)"),
        ("TE", "three_state_enable", "positive_unate", "1"),
        ("TE", "three_state_disable", "negative_unate", "1"),
    ]
    assert not view.is_isolation


def test_ebufn():
    view = kit_view("ebufn_1")
    assert view.functions == {"Z": "(A)"} and view.pins["Z"].three_state == "(TE_B)"
    assert [(arc.related_pin, arc.timing_type, arc.timing_sense) for arc in view.arcs] == [
        ("A", "combinational", "positive_unate"),
        ("TE_B", "three_state_enable", "negative_unate"),
        ("TE_B", "three_state_disable", "positive_unate"),
    ]


def test_three_state_buffer():
    view = case_view("tbuf_high", "three_state.spice")
    assert view.functions == {"Y": "(A)"} and view.pins["Y"].three_state == "(!EN)"
    enable = next(arc for arc in view.arcs if arc.timing_type == "three_state_enable")
    assert (enable.related_pin, enable.timing_sense, enable.vectors) == ("EN", "positive_unate", [{"A": 0}, {"A": 1}])


def test_floating_for_one_vector_is_three_state():
    view = case_view("float_once", "three_state.spice")
    assert view.functions == {"Y": "(!A)"} and view.pins["Y"].three_state == "(A&!B)"
    assert not view.is_isolation


@pytest.mark.parametrize("name, path", [
    ("float_once", "three_state.spice"), ("tbuf_high", "three_state.spice"),
    ("tristate_inverter", "tristate_inverter.spice"), ("nand2", "nand2.spice"),
])
def test_function_and_three_state_agree_with_the_truth_table(name, path):
    view = case_view(name, path)
    for output, table in view.truth.items():
        for vector in logic.vectors(view.inputs):
            value = table[" ".join(f"{key}={bit}" for key, bit in vector.items())]
            floats = bool(view.pins[output].three_state) and logic.parse(view.pins[output].three_state).evaluate(vector)
            assert (value == "Z") == bool(floats)
            if value != "Z":
                assert logic.parse(view.functions[output]).evaluate(vector) == value


# ------------------------------------------------------------------------
# Supplies and netlist errors
# ------------------------------------------------------------------------

def test_kapwr_roles():
    view = kit_view("lpflow_clkinvkapwr_1")
    assert view.pg_pins["KAPWR"].pg_type == "backup_power" and view.pg_pins["KAPWR"].related_bias == "VPB"
    assert view.pg_pins["VGND"].related_bias == "VNB"
    assert not view.pg_pins["VPWR"].used and view.pg_pins["VPWR"].related_bias == ""
    assert view.always_on and view.pins["Y"].power_down_function == "(!KAPWR+VGND)"
    assert view.findings == []


def test_bias_that_is_no_well_is_left_out():
    cell = netlist.read_cell("nand2", CASES / "nand2.spice")
    cell.devices[0] = dataclasses.replace(cell.devices[0], body="VPWR")
    cell.devices[1] = dataclasses.replace(cell.devices[1], body="VPWR")
    view = discover(cell, VOLTAGES, EQUAL_ION)
    assert view.pg_pins["VPWR"].related_bias == "" and view.pg_pins["VGND"].related_bias == "VNB"
    assert any("whose body is VPWR, not an nwell pin" in note for note in view.notes)


def test_rail_sourcing_two_wells_is_a_finding():
    cell = netlist.read_cell("nand2", CASES / "nand2.spice")
    cell.ports.insert(2, "VPWRIN")
    cell.devices[1] = dataclasses.replace(cell.devices[1], body="VPWRIN")
    view = discover(cell, VOLTAGES, EQUAL_ION)
    assert "VPWR (primary_power) sources devices in several wells (VPB, VPWRIN)" in view.findings


def test_port_used_against_its_pg_name_is_a_finding():
    view = case_view("nwell_on_nfet", "pg_misuse.spice")
    assert view.findings == ["VPB (nwell) is on the body of nfet XN0"]
    with pytest.raises(FanloadError, match="netlist findings: VPB"):
        library.refuse(view)


def test_finding_is_named_when_discovery_stops():
    with pytest.raises(FanloadError, match=r"no related power pin; netlist findings: VGND \(primary_ground\) "
                                           r"is on the channel of pfet XP0"):
        case_view("ground_on_pfet", "pg_misuse.spice")


def test_characterisation_refuses_what_it_does_not_cover():
    with pytest.raises(FanloadError, match="has a three-state output"):
        library.refuse(case_view("tbuf_high", "three_state.spice"))


def test_characterisation_takes_a_latch_and_drive_refuses_it():
    library.refuse(case_view("latch_high", "latches.spice"))
    with pytest.raises(FanloadError, match="is a latch"):
        drive.kit_target("latch_high", "tt_025C_1v80", CASES / "latches.spice")


def test_level_shifter_pull_down_reaching_no_rail_fails():
    with pytest.raises(FanloadError) as error:
        kit_view("lpflow_lsbuf_lh_isowell_4")
    text = str(error.value)
    assert text == ("net a_424_82# of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 sources or sinks X0, X3, X8, "
                    "X10, X13, X15, X17, X18, X21 but reaches no rail through any device")
    assert "three-state" not in text and "float" not in text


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
    assert data["pins"]["X"]["power_down_function"] == "(!KAPWR+VGND)"
    assert data["pg_pins"]["KAPWR"]["related_bias"] == "VPB"


def test_latch_view_json():
    data = json.loads(json.dumps(kit_view("lpflow_inputisolatch_1").to_json()))
    assert data["latch"] == {"state": "IQ", "state_n": "IQ_N", "enable": "SLEEP_B", "data_in": "D",
                             "net": "a_476_47#", "inverted": True}
    assert data["pins"]["SLEEP_B"]["clock"] is True
    assert data["arcs"][-1]["pulse"] == "high" and data["arcs"][-1]["related_output_pin"] == "Q"
    assert data["truth"]["Q"]["D=0 SLEEP_B=0 IQ=1"] == 1


def test_format_view_lists_latch_arcs():
    text = format_view(kit_view("lpflow_inputisolatch_1"))
    assert "IQ, IQ_N  SLEEP_B  D        !a_476_47#" in text
    for line in ("Q        SLEEP_B      rising_edge      non_unate",
                 "D        SLEEP_B      setup_falling",
                 "D        SLEEP_B      hold_falling",
                 "SLEEP_B  SLEEP_B      min_pulse_width"):
        assert line in text
