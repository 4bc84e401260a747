# ------------------------------------------------------------------------
# test_switch.py  Switch-level model and ternary evaluator
# ------------------------------------------------------------------------

import dataclasses

import pytest

from fanload import logic, netlist, ngspice, switch
from fanload.model import Cell, Device, FanloadError
from fanload.switch import X, Z
from switch_inputs import CASES, EQUAL_ION, KIT_ION, VOLTAGES


def case_model(name, path, on_current=EQUAL_ION):
    return switch.SwitchModel(netlist.read_cell(name, CASES / path), VOLTAGES, on_current)


def kit_model(name):
    return switch.SwitchModel(netlist.read_cell(name), VOLTAGES, KIT_ION)


# ------------------------------------------------------------------------
# Structure
# ------------------------------------------------------------------------

def test_nand2_components_and_pins():
    model = case_model("nand2", "nand2.spice")
    assert model.inputs == ["A", "B"] and model.outputs == ["Y"]
    assert model.pg_types == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    (component,) = model.components
    assert component.nets == ["Y", "n1"] and component.outputs == ["Y"]
    assert component.inputs == ["A", "B"] and component.rails == ["VGND", "VPWR"]
    assert model.loops == []


def test_nand2_truth_table():
    model = case_model("nand2", "nand2.spice")
    found = [model.evaluate(vector).values["Y"] for vector in logic.vectors(["A", "B"])]
    assert found == [1, 1, 1, 0]


def test_x_input_gives_x_only_where_it_matters():
    model = case_model("nand2", "nand2.spice")
    assert model.evaluate({"A": X, "B": 0}).values["Y"] == 1
    assert model.evaluate({"A": X, "B": 1}).values["Y"] == X


def test_net_reaching_no_rail_fails_naming_devices():
    with pytest.raises(FanloadError, match=r"net n1 of cut_pulldown sources or sinks XN0, XN1 but reaches no rail"):
        case_model("cut_pulldown", "netlist_faults.spice")


def test_unknown_supply_name_fails():
    cell = netlist.read_cell("nand2", CASES / "nand2.spice")
    with pytest.raises(FanloadError, match="no pg_type for supply B"):
        switch.SwitchModel(cell, VOLTAGES | {"B"}, EQUAL_ION)


def test_missing_on_current_fails():
    with pytest.raises(FanloadError, match="no on-current for model sky130_fd_pr__pfet_01v8_hvt"):
        case_model("nand2", "nand2.spice", {"sky130_fd_pr__nfet_01v8": 1e-4})


@pytest.mark.parametrize("vector, text", [
    ({"A": 1},                 "lacks \\['B'\\]"),
    ({"A": 1, "B": 1, "C": 0}, "names \\['C'\\]"),
    ({"A": 1, "B": 2},         "value 2"),
])
def test_garbled_vector_fails(vector, text):
    model = case_model("nand2", "nand2.spice")
    with pytest.raises(FanloadError, match=text):
        model.evaluate(vector)


def test_ground_on_pfet_source_is_a_finding():
    cell = netlist.read_cell("nand2", CASES / "nand2.spice")
    cell.devices[1] = dataclasses.replace(cell.devices[1], drain="VGND")
    model = switch.SwitchModel(cell, VOLTAGES, EQUAL_ION)
    assert model.contradictions("VGND") == ["VGND (primary_ground) is on the channel of pfet XP1"]
    assert model.contradictions("VPWR") == []


# ------------------------------------------------------------------------
# Three-state and storage
# ------------------------------------------------------------------------

def test_tristate_inverter_floats_when_disabled():
    model = case_model("tristate_inverter", "tristate_inverter.spice")
    for value in (0, 1):
        assert model.evaluate({"A": value, "EN": 0, "EN_B": 1}).values["Y"] == Z
        assert model.evaluate({"A": value, "EN": 1, "EN_B": 0}).values["Y"] == 1 - value


def test_latch_holds_from_each_start():
    model = case_model("sr_latch", "loops.spice")
    (loop,) = model.loops
    assert loop.nets == ["Q", "QB"] and loop.state == "Q"

    holding = model.evaluate({"S_B": 1, "R_B": 1})
    assert holding.held == ["Q"] and holding.values["Q"] == X
    for stored in (0, 1):
        values = model.evaluate({"S_B": 1, "R_B": 1}, {"Q": stored}).values
        assert (values["Q"], values["QB"]) == (stored, 1 - stored)


def test_latch_driven_agrees_from_both_starts():
    model = case_model("sr_latch", "loops.spice")
    setting = model.evaluate({"S_B": 0, "R_B": 1})
    resetting = model.evaluate({"S_B": 1, "R_B": 0})
    assert setting.held == [] and (setting.values["Q"], setting.values["QB"]) == (1, 0)
    assert resetting.held == [] and (resetting.values["Q"], resetting.values["QB"]) == (0, 1)


def test_loop_pass_limit(monkeypatch):
    # Setting from Q = 0 flips Q in the first pass and QB in the second, and
    # the third pass confirms.
    monkeypatch.setattr(switch, "LOOP_PASSES", 3)
    assert case_model("sr_latch", "loops.spice").evaluate({"S_B": 0, "R_B": 1}).values["Q"] == 1
    monkeypatch.setattr(switch, "LOOP_PASSES", 2)
    with pytest.raises(FanloadError, match="no fixed point in 2 passes from Q=0"):
        case_model("sr_latch", "loops.spice").evaluate({"S_B": 0, "R_B": 1})


def test_running_ring_fails():
    model = case_model("gated_ring", "loops.spice")
    assert model.evaluate({"EN": 0}).values["Y"] == 1
    with pytest.raises(FanloadError, match=r"loop through Y, r1, r2 of gated_ring reaches no fixed point in 4 passes"):
        model.evaluate({"EN": 1})


# ------------------------------------------------------------------------
# Strength
# ------------------------------------------------------------------------

@pytest.mark.parametrize("cell, value", [
    ("fight_up_above",   1),
    ("fight_up_below",   X),
    ("fight_down_above", 0),
    ("fight_down_below", X),
])
def test_fight_around_ratio(cell, value):
    evaluation = case_model(cell, "fights.spice").evaluate({"A": 0, "B": 1})
    assert evaluation.values["Y"] == value
    assert ("Y" in evaluation.fights) == (value == X)


def test_fight_names_both_sides():
    fight = case_model("fight_down_below", "fights.spice").evaluate({"A": 0, "B": 1}).fights["Y"]
    assert (fight.high_devices, fight.low_devices) == (["XP0"], ["XN0"])
    assert fight.high == pytest.approx(2e-4) and fight.low == pytest.approx(3.9e-4)


def test_possible_side_needs_twice_its_strength_against_it():
    model = case_model("fight_up_above", "fights.spice")
    assert model.evaluate({"A": 0, "B": X}).values["Y"] == 1
    uncertain = model.evaluate({"A": X, "B": 1})
    assert uncertain.values["Y"] == X and uncertain.fights == {}


def test_inputiso0n_with_shorted_series_device_takes_nfet_side():
    cell = netlist.read_cell("lpflow_inputiso0n_1")
    stack = {device.name: device for device in cell.devices}
    assert (stack["X2"].source, stack["X4"].drain, stack["X4"].source) == ("a_145_75#", "a_145_75#", "VGND")
    cell.devices = [dataclasses.replace(device, source="VGND") if device.name == "X2" else device
                    for device in cell.devices if device.name != "X4"]

    values = switch.SwitchModel(cell, VOLTAGES, KIT_ION).evaluate({"A": 1, "SLEEP_B": 0}).values
    assert values["a_59_75#"] == 0 and values["X"] == 1


def test_inputiso0n_intact_stack_blocks():
    values = kit_model("lpflow_inputiso0n_1").evaluate({"A": 1, "SLEEP_B": 0}).values
    assert values["a_59_75#"] == 1 and values["X"] == 0


# ------------------------------------------------------------------------
# On-current
# ------------------------------------------------------------------------

def test_ion_deck_needs_known_model():
    with pytest.raises(FanloadError, match="no reference size for model sky130_fd_pr__nokit_nfet"):
        switch.ion_deck("tt_025C_1v80", ["sky130_fd_pr__nokit_nfet"])


@pytest.mark.ngspice
def test_on_current_per_square_tt(tmp_path):
    found = switch.on_current_per_square("tt_025C_1v80", build=tmp_path)
    assert set(found) == set(switch.LPFLOW_MODELS)
    assert found["sky130_fd_pr__nfet_01v8"] > 2 * found["sky130_fd_pr__pfet_01v8_hvt"] > 0


PFET = "sky130_fd_pr__pfet_01v8"


def pull_up_cell(sizes, model=PFET):
    devices = [Device(f"XP{index}", "pfet", model, "Y", "A", "VPWR", "VPB", width, length)
               for index, (width, length) in enumerate(sizes)]
    return Cell("pull_up", ["A", "VPB", "VPWR", "Y"], devices, "")


@pytest.mark.parametrize("sizes", [[(1.0, 0.15), (0.42, 0.5)], [(0.42, 0.5), (1.0, 0.15)]])
def test_reference_size_of_other_model_is_its_narrowest_device(sizes):
    assert switch.reference_sizes([pull_up_cell(sizes)]) == {PFET: (0.42, 0.5)}


@pytest.mark.parametrize("sizes", [[(0.42, 0.5), (0.42, 0.15)], [(0.42, 0.15), (0.42, 0.5)]])
def test_reference_size_of_equal_widths_is_the_shortest(sizes):
    assert switch.reference_sizes([pull_up_cell(sizes)]) == {PFET: (0.42, 0.15)}


def test_reference_size_spans_every_cell_read():
    cells = [pull_up_cell([(1.0, 0.15)]), pull_up_cell([(0.84, 0.15)])]
    assert switch.reference_sizes(cells) == {PFET: (0.84, 0.15)}


def test_reference_size_of_an_lpflow_model_stays_the_kit_reference():
    cell = netlist.read_cell("foo", CASES / "plain_pfet.spice")
    assert switch.reference_sizes([cell]) == {PFET: (1.0, 0.15), "sky130_fd_pr__nfet_01v8": (0.42, 0.15)}


def test_model_outside_the_subset_fails_naming_it(tmp_path):
    cell = pull_up_cell([(0.42, 0.5)], "sky130_fd_pr__pfet_g5v0d10v5")
    with pytest.raises(FanloadError, match="pull_up: model sky130_fd_pr__pfet_g5v0d10v5 of XP0 is not in the "
                                           "model subset"):
        switch.cell_on_current("tt_025C_1v80", [cell], build=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_ion_deck_of_other_model_holds_its_reference_device(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "BUILD", tmp_path)
    text, names = switch.ion_deck("tt_025C_1v80", [PFET], {PFET: (1.0, 0.15)})
    assert names == ["ion_pfet_01v8"]
    assert [line for line in text.splitlines() if line.startswith("X")] == [
        "Xpfet_01v8               d_pfet_01v8              0    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15"]
    assert "let ion_pfet_01v8 = abs(i(vd_pfet_01v8)) / 6.66666666667" in text


@pytest.mark.ngspice
def test_cell_on_current_adds_the_plain_pfet(tmp_path):
    cell = netlist.read_cell("foo", CASES / "plain_pfet.spice")
    found = switch.cell_on_current("tt_025C_1v80", [cell], build=tmp_path)
    assert set(found) == set(switch.LPFLOW_MODELS) | {PFET}
    assert {model: found[model] for model in switch.LPFLOW_MODELS} == \
        switch.on_current_per_square("tt_025C_1v80", build=tmp_path)
    assert found["sky130_fd_pr__nfet_01v8"] > found[PFET] > found["sky130_fd_pr__pfet_01v8_hvt"]
