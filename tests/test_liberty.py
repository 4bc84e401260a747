# ------------------------------------------------------------------------
# test_liberty.py  Kit Liberty reader, Liberty writer and LEF area
# ------------------------------------------------------------------------

import itertools
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from fanload import kit, lef, liberty, netlist
from fanload.model import (Arc, ArcTables, CellResult, CellView, ConstraintTables, FanloadError, Latch, PgPin,
                           Pin, Table)

CASES  = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
ISO1P  = "sky130_fd_sc_hd__lpflow_inputiso1p_1"

SLEWS_7 = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
SLEWS_8 = [0.01, 0.023, 0.053, 0.122, 0.282, 0.5, 0.651, 1.5]
LOADS_7 = [0.0005, 0.0013, 0.0035, 0.0091, 0.0239, 0.0627, 0.1648]
SLEWS_3 = [0.01, 0.5, 1.5]


# ------------------------------------------------------------------------
# Cells built for the writer
# ------------------------------------------------------------------------

def surface(slews, loads, base, per_slew, per_load):
    return Table(list(slews), list(loads),
                 [[base + per_slew * slew + per_load * load + 0.1 * slew * load for load in loads] for slew in slews])


def rails(power="VPWR"):
    pg_pins = {"VGND": PgPin("VGND", "primary_ground"), "VNB": PgPin("VNB", "pwell"),
               "VPB": PgPin("VPB", "nwell"), "VPWR": PgPin("VPWR", "primary_power", used=power == "VPWR")}
    if power != "VPWR":
        pg_pins[power] = PgPin(power, "backup_power")
    return pg_pins


def make_view(cell, inputs, function, arcs, isolation=None, always_on=False, power="VPWR"):
    isolation = isolation or {}
    pins = {name: Pin(name, "input", power, "VGND", isolation.get(name, "")) for name in inputs}
    pins["X"] = Pin("X", "output", power, "VGND", power_down_function=f"(!{power}+VGND)")
    arcs = [Arc("X", related, "combinational", sense, when) for related, sense, when in arcs]
    return CellView(cell, list(inputs), ["X"], pins, rails(power), {"X": function}, {}, arcs,
                    is_isolation=bool(isolation), always_on=always_on)


def make_result(view, slews=SLEWS_7, loads=LOADS_7, corner=CORNER):
    arcs = []
    for k, arc in enumerate(view.arcs):
        step = 0.01 * k
        arcs.append(ArcTables(arc,
                              cell_rise=surface(slews, loads, 0.05 + step, 0.10, 6.0),
                              cell_fall=surface(slews, loads, 0.04 + step, 0.12, 4.5),
                              rise_transition=surface(slews, loads, 0.02 + step, 0.03, 9.0),
                              fall_transition=surface(slews, loads, 0.03 + step, 0.04, 4.4),
                              rise_power=surface(slews, loads, 0.008 + step, -0.001, 1.6),
                              fall_power=surface(slews, loads, 0.007 + step, 0.002, -1.5)))
    vectors = itertools.product((0, 1), repeat=len(view.inputs))
    leakage = [("&".join(("" if bit else "!") + name for name, bit in zip(view.inputs, vector)), 0.001 + 0.002 * n)
               for n, vector in enumerate(vectors)]
    pin_power = {name: {"rise_power": Table(list(slews), [], [[-0.0008 + 0.0001 * (k + 1) * slew for slew in slews]]),
                        "fall_power": Table(list(slews), [], [[0.0011 + 0.0002 * (k + 1) * slew for slew in slews]])}
                 for k, name in enumerate(view.inputs)}
    return CellResult(view, corner, 5.0048,
                      {name: (0.0015 + 0.0001 * k, 0.0013 + 0.0001 * k) for k, name in enumerate(view.inputs)},
                      leakage,
                      {name: 1.5 for name in view.inputs} | {"X": 1.5039},
                      {"X": loads[-1]},
                      arcs, pin_power)


def inverter():
    return make_result(make_view("sky130_fd_sc_hd__nokit_inv_1", ["A"], "(!A)",
                                 [("A", "negative_unate", "")]))


def or2(slews=SLEWS_8):
    return make_result(make_view("sky130_fd_sc_hd__nokit_or2_1", ["A", "SLEEP"], "(A) | (SLEEP)",
                                 [("A", "positive_unate", "!SLEEP"), ("SLEEP", "positive_unate", "!A")],
                                 isolation={"A": "data", "SLEEP": "enable"}), slews=slews)


def xor2():
    return make_result(make_view("sky130_fd_sc_hd__nokit_xor2_1", ["A", "B"], "(A^B)",
                                 [("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
                                  ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]))


def latch():
    pins = {"D":       Pin("D", "input", "VPWR", "VGND", "data"),
            "SLEEP_B": Pin("SLEEP_B", "input", "VPWR", "VGND", "enable", clock=True),
            "Q":       Pin("Q", "output", "VPWR", "VGND", power_down_function="(!VPWR+VGND)")}
    arcs = [Arc("Q", "D", "combinational", "positive_unate", "(SLEEP_B)", [{"SLEEP_B": 1}]),
            Arc("Q", "SLEEP_B", "rising_edge", "non_unate", "", [{"D": 0, "IQ": 1}, {"D": 1, "IQ": 0}]),
            Arc("D", "SLEEP_B", "setup_falling", "", ""),
            Arc("D", "SLEEP_B", "hold_falling", "", ""),
            Arc("SLEEP_B", "SLEEP_B", "min_pulse_width", "", "", related_output_pin="Q", pulse="high")]
    view = CellView("sky130_fd_sc_hd__nokit_latch_1", ["D", "SLEEP_B"], ["Q"], pins, rails(), {"Q": "(IQ)"}, {}, arcs,
                    is_isolation=True, latch=Latch("IQ", "IQ_N", "SLEEP_B", "D", "a_476_47#", inverted=True))

    result = make_result(view)
    result.arcs = result.arcs[:2]
    states = ["D&SLEEP_B&Q", "!D&!SLEEP_B&!Q", "!D&SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q"]
    result.leakage = [(when, 0.002 + 0.0015 * n) for n, when in enumerate(states)]
    result.max_transition["Q"] = result.max_transition.pop("X")
    result.max_capacitance["Q"] = result.max_capacitance.pop("X")
    result.constraints = [
        ConstraintTables(arcs[2], rise_constraint=plane(0.010, -0.170, 0.105),
                         fall_constraint=plane(0.300, -0.080, 0.140)),
        ConstraintTables(arcs[3], rise_constraint=plane(0.015, 0.175, -0.110),
                         fall_constraint=plane(-0.200, 0.095, -0.150)),
        ConstraintTables(arcs[4], rise_constraint=Table(SLEWS_3, [], [[0.060, 0.125, 0.180]]))]
    return result


def plane(base, per_row, per_column):
    """A 3 by 3 constraint table whose entries all differ, some below zero."""
    return Table(SLEWS_3, SLEWS_3, [[round(base + per_row * i + per_column * j + 0.004 * i * j, 4) for j in range(3)]
                                    for i in range(3)])


def constraint(result, timing_type):
    return next(tables for tables in result.constraints if tables.arc.timing_type == timing_type)


def cell_group(path):
    return parse_liberty(path.read_text()).get_groups("cell")[0]


# ------------------------------------------------------------------------
# Reading the kit
# ------------------------------------------------------------------------

def test_grid_follows_corner():
    typical = liberty.grid("tt_025C_1v80", "lpflow_inputiso1p_1")
    slow = liberty.grid("ss_100C_1v60", ISO1P)

    assert set(typical.delay) == set(slow.delay) == {("X", "A"), ("X", "SLEEP")}
    assert typical.delay[("X", "A")] != slow.delay[("X", "A")]
    assert typical.delay[("X", "A")].index_1[-1] == pytest.approx(1.5)
    assert slow.delay[("X", "A")].index_1[-1] == pytest.approx(5.0)
    assert typical.delay[("X", "A")].index_2[-1] == pytest.approx(0.165, abs=0.001)
    assert slow.delay[("X", "A")].index_2[-1] == pytest.approx(0.35, abs=0.01)
    assert len(slow.power[("X", "SLEEP")].index_1) == 7
    assert slow.pin_power["A"].index_2 == ()
    assert set(slow.max_transition) == {"A", "SLEEP", "X"}
    assert set(slow.max_capacitance) == {"X"}


def test_grid_reads_constraint_indices():
    found = liberty.grid(CORNER, "lpflow_inputisolatch_1")
    assert ("D", "SLEEP_B", "setup_falling") in found.constraint
    assert len(found.constraint[("D", "SLEEP_B", "hold_falling")].index_2) == 3


def test_grid_skips_scalar_tables():
    # The kit's three_state_disable arcs of einvp_1 give their transitions as scalars.
    found = liberty.grid(CORNER, "einvp_1")
    assert set(found.delay) == {("Z", "A"), ("Z", "TE")}
    assert len(found.delay[("Z", "TE")].index_1) == 7 and len(found.delay[("Z", "TE")].index_2) == 7


def test_grid_unknown_cell_fails():
    with pytest.raises(FanloadError, match="sky130_fd_sc_hd__nokit_cell not found in .*tt_025C_1v80.lib"):
        liberty.grid(CORNER, "sky130_fd_sc_hd__nokit_cell")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FanloadError, match="nokit.lib"):
        liberty.read_grid(tmp_path / "nokit.lib", ISO1P)
    with pytest.raises(FanloadError, match="nokit_corner.lib"):
        liberty.header("nokit_corner")


def test_garbled_header_fails():
    with pytest.raises(FanloadError, match="unbalanced braces in the header of .*garbled_header.lib"):
        liberty.read_header(CASES / "garbled_header.lib")


def test_header_without_time_unit_fails(tmp_path):
    text = kit.liberty(CORNER).read_text()
    head = text[:text.index('cell ("')]
    short = tmp_path / "short.lib"
    short.write_text(re.sub(r"^\s*time_unit.*\n", "", head, flags=re.M) + 'cell ("x") { }\n}\n')
    with pytest.raises(FanloadError, match="time_unit not found in the header of .*short.lib"):
        liberty.read_header(short)


@pytest.mark.parametrize("scale, accepted", [(1 + 0.4 * liberty.RAMP_RELATIVE, True),
                                             (1 + 4.0 * liberty.RAMP_RELATIVE, False)])
def test_driver_waveform_must_be_a_ramp(tmp_path, scale, accepted):
    text = kit.liberty(CORNER).read_text()
    head = text[:text.index('cell ("')]
    last = re.compile(r'([0-9.]+)"\);').search(head, head.index("normalized_driver_waveform"))
    changed = tmp_path / "waveform.lib"
    changed.write_text(head[:last.start(1)] + f"{float(last.group(1)) * scale:.10f}" + head[last.end(1):]
                       + 'cell ("x") { }\n}\n')
    if accepted:
        assert liberty.read_header(changed)["driver_waveform"]["name"] == "ramp"
    else:
        with pytest.raises(FanloadError, match="not a linear ramp"):
            liberty.read_header(changed)


def test_header_fields():
    typical = liberty.header(CORNER)
    slow = liberty.header("ss_100C_1v60")

    assert typical["time_unit"] == "1ns"
    assert typical["capacitive_load_unit"] == (1.0, "pf")
    assert typical["operating_conditions"]["name"] == CORNER
    assert typical["nom_voltage"] == pytest.approx(1.8)
    assert slow["nom_voltage"] == pytest.approx(1.6)
    assert typical["slew_lower_threshold_pct_rise"] == pytest.approx(20.0)
    assert typical["templates"]["del_1_7_7"]["shape"] == (7, 7)
    assert typical["driver_waveform"]["name"] == "ramp"
    assert liberty.voltage_map("ss_100C_1v60")["KAPWR"] == pytest.approx(1.6)
    assert liberty.voltage_map(CORNER)["VGND"] == 0.0


# ------------------------------------------------------------------------
# LEF area
# ------------------------------------------------------------------------

def test_area_from_lef():
    assert lef.area("lpflow_inputiso1p_1") == pytest.approx(2.3 * 2.72)
    assert lef.area("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") == pytest.approx(1.84 * 2.72)


def test_area_unknown_cell_fails():
    with pytest.raises(FanloadError, match="sky130_fd_sc_hd__nokit_cell has no MACRO"):
        lef.area("sky130_fd_sc_hd__nokit_cell")


def test_area_without_size_fails():
    with pytest.raises(FanloadError, match="has 0 SIZE lines"):
        lef.area("sky130_fd_sc_hd__nokit_cell", CASES / "garbled.lef")


# ------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------

def test_write_files(tmp_path):
    paths = liberty.write([inverter(), or2()], CORNER, tmp_path)

    assert paths == [tmp_path / CORNER / "sky130_fd_sc_hd__nokit_inv_1.lib",
                     tmp_path / CORNER / "sky130_fd_sc_hd__nokit_or2_1.lib",
                     tmp_path / f"{CORNER}.lib"]
    for path in paths:
        first = path.read_text().splitlines()[0]
        assert first == ("/* Generated by fanload lib --corner tt_025C_1v80 (fanload/liberty.py); "
                         "do not edit */")
    assert parse_liberty(paths[0].read_text()).args[0] == f"fanload_sky130_fd_sc_hd__nokit_inv_1_{CORNER}"
    corner = parse_liberty(paths[2].read_text())
    assert corner.args[0] == f"fanload_{CORNER}"
    assert [group.args[0] for group in corner.get_groups("cell")] == ["sky130_fd_sc_hd__nokit_inv_1",
                                                                      "sky130_fd_sc_hd__nokit_or2_1"]


def test_write_is_byte_stable(tmp_path):
    first = [path.read_bytes() for path in liberty.write([inverter(), or2()], CORNER, tmp_path / "one")]
    second = [path.read_bytes() for path in liberty.write([inverter(), or2()], CORNER, tmp_path / "two")]
    assert first == second


def test_rewriting_one_cell_keeps_the_others(tmp_path):
    liberty.write([inverter(), or2()], CORNER, tmp_path)
    changed = inverter()
    changed.area = 3.75
    liberty.write([changed], CORNER, tmp_path)

    library = parse_liberty((tmp_path / f"{CORNER}.lib").read_text())
    areas = {group.args[0]: group["area"] for group in library.get_groups("cell")}
    assert areas == {"sky130_fd_sc_hd__nokit_inv_1": 3.75, "sky130_fd_sc_hd__nokit_or2_1": 5.0048}
    assert "del_1_8_7" in (tmp_path / f"{CORNER}.lib").read_text()


def test_cell_left_out_for_a_ring_miss_stays_out_until_put_back(tmp_path):
    liberty.write([inverter(), or2()], CORNER, tmp_path)
    folder = tmp_path / CORNER
    row = "fanload-ring:sky130_fd_sc_hd__nokit_inv_1/tt_025C_1v80  ring period -12.00 % at wire 10 fF"

    def cells() -> list[str]:
        return [group.args[0] for group in parse_liberty((tmp_path / f"{CORNER}.lib").read_text()).get_groups("cell")]

    liberty.leave_out("sky130_fd_sc_hd__nokit_inv_1", CORNER, tmp_path, row)
    assert cells() == ["sky130_fd_sc_hd__nokit_or2_1"]
    assert not (folder / "sky130_fd_sc_hd__nokit_inv_1.lib").exists()
    assert (folder / "sky130_fd_sc_hd__nokit_inv_1.ring-miss").read_text() == row + "\n"
    assert "left out for a ring miss: sky130_fd_sc_hd__nokit_inv_1" in (tmp_path / f"{CORNER}.lib").read_text()

    # a new characterisation keeps it out, written where the ring reads it again
    written = liberty.write([inverter(), or2()], CORNER, tmp_path)
    assert folder / "sky130_fd_sc_hd__nokit_inv_1.left-out" in written
    assert cells() == ["sky130_fd_sc_hd__nokit_or2_1"]
    assert liberty.cell_file(folder, "sky130_fd_sc_hd__nokit_inv_1").suffix == ".left-out"

    liberty.leave_in("sky130_fd_sc_hd__nokit_inv_1", CORNER, tmp_path)
    assert cells() == ["sky130_fd_sc_hd__nokit_inv_1", "sky130_fd_sc_hd__nokit_or2_1"]
    assert not (folder / "sky130_fd_sc_hd__nokit_inv_1.ring-miss").exists()
    assert liberty.leave_in("sky130_fd_sc_hd__nokit_inv_1", CORNER, tmp_path) is None


def test_leaving_out_a_cell_never_written_fails(tmp_path):
    liberty.write([or2()], CORNER, tmp_path)
    with pytest.raises(FanloadError, match="not found"):
        liberty.leave_out("sky130_fd_sc_hd__nokit_inv_1", CORNER, tmp_path, "row")
    with pytest.raises(FanloadError, match="no written file"):
        liberty.cell_file(tmp_path / CORNER, "sky130_fd_sc_hd__nokit_inv_1")


def test_cell_group_contents(tmp_path):
    path = liberty.write([or2()], CORNER, tmp_path)[0]
    cell = cell_group(path)

    assert cell["is_isolation_cell"] == "true"
    assert cell["cell_leakage_power"] == pytest.approx((0.001 + 0.003 + 0.005 + 0.007) / 4)
    assert [group["when"] for group in cell.get_groups("leakage_power")] == ["!A&!SLEEP", "!A&SLEEP",
                                                                             "A&!SLEEP", "A&SLEEP"]
    pg = {group.args[0]: group for group in cell.get_groups("pg_pin")}
    assert pg["VPWR"]["related_bias_pin"] == "VPB"
    assert pg["VGND"]["related_bias_pin"] == "VNB"
    assert pg["VPB"]["physical_connection"] == "device_layer"

    a, sleep, x = (cell.get_group("pin", name) for name in ("A", "SLEEP", "X"))
    assert a["capacitance"] == pytest.approx(0.0014)
    assert a["isolation_cell_data_pin"] == "true"
    assert sleep["isolation_cell_enable_pin"] == "true"
    assert a.get_group("internal_power").get_group("rise_power").args[0] == "power_inputs_1_8"
    assert x["power_down_function"] == "(!VPWR+VGND)"
    assert x["function"] == "(A) | (SLEEP)"

    timing = x.get_groups("timing")
    assert [group["related_pin"] for group in timing] == ["A", "SLEEP"]
    assert all(group["timing_sense"] == "positive_unate" and "when" not in group for group in timing)
    assert timing[0].get_group("cell_rise").args[0] == "del_1_8_7"
    assert x.get_groups("internal_power")[1].get_group("fall_power").args[0] == "power_outputs_1_8_7"
    written = timing[1].get_group("cell_fall").get_array("values")
    assert written[7][6] == pytest.approx(0.05 + 0.12 * 1.5 + 4.5 * 0.1648 + 0.1 * 1.5 * 0.1648, abs=1e-10)


@pytest.mark.parametrize("rise, fall", [(0.0021, 0.0017), (0.0017, 0.0021)])
def test_capacitance_is_mean_either_order(tmp_path, rise, fall):
    result = inverter()
    result.capacitance["A"] = (rise, fall)
    pin = cell_group(liberty.write([result], CORNER, tmp_path)[0]).get_group("pin", "A")
    assert (pin["capacitance"], pin["rise_capacitance"], pin["fall_capacitance"]) == (0.0019, rise, fall)


@pytest.mark.parametrize("first, second", [(0.003, 0.011), (0.011, 0.003)])
def test_cell_leakage_is_the_mean_of_the_states_either_order(tmp_path, first, second):
    result = inverter()
    result.leakage = [("A", first), ("!A", second)]
    cell = cell_group(liberty.write([result], CORNER, tmp_path)[0])
    assert cell["cell_leakage_power"] == pytest.approx(0.007, abs=1e-12)


def test_hand_made_latch_enabled_low_names_its_own_pins(tmp_path):
    from fanload import characterize
    from fanload.discover import discover
    from switch_inputs import KIT_ION, VOLTAGES

    view = discover(netlist.read_cell("latch_low", CASES / "latches.spice"), VOLTAGES, KIT_ION)
    vectors = characterize.input_vectors(view)
    currents = {f"i{rail}_{i}": -1e-12 * (i + 1) if rail == "VPWR" else 0.0
                for i in range(len(vectors)) for rail in view.pg_pins}
    leakage = characterize.leakage_power(currents, vectors, view.rail_voltages(1.8), characterize.latch_output(view))
    result = CellResult(view, CORNER, 5.0, {"D": (0.0015, 0.0014), "GATE_N": (0.0017, 0.0016)}, leakage,
                        {"D": 1.5, "GATE_N": 1.5, "Q": 1.5}, {"Q": 0.16}, [])
    cell = cell_group(liberty.write([result], CORNER, tmp_path)[0])

    group = cell.get_groups("latch")[0]
    assert [str(arg).strip('"') for arg in group.args] == ["IQ", "IQ_N"]
    assert (group["data_in"], group["enable"]) == ("D", "!GATE_N")
    assert cell.get_group("pin", "GATE_N")["clock"] == "true"
    assert cell.get_group("pin", "Q")["function"] == "IQ"
    whens = sorted(str(group["when"]).strip('"') for group in cell.get_groups("leakage_power"))
    assert whens == sorted(["!D&!GATE_N&!Q", "D&!GATE_N&Q", "!D&GATE_N&!Q", "!D&GATE_N&Q", "D&GATE_N&!Q",
                            "D&GATE_N&Q"])


def test_always_on_and_unused_pg_pin(tmp_path):
    cell = cell_group(liberty.write([kapwr_buffer()], CORNER, tmp_path)[0])
    assert cell["always_on"] == "true"
    assert [group.args[0] for group in cell.get_groups("pg_pin")] == ["KAPWR", "VGND", "VNB", "VPB", "VPWR"]
    assert cell.get_group("pin", "X")["power_down_function"] == "(!KAPWR+VGND)"
    assert cell.get_group("pin", "A")["related_power_pin"] == "KAPWR"


def test_when_only_where_a_pin_has_two_arcs(tmp_path):
    cell = cell_group(liberty.write([xor2()], CORNER, tmp_path)[0])
    timing = cell.get_group("pin", "X").get_groups("timing")
    assert [(group["related_pin"], group["timing_sense"], group["when"]) for group in timing] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]
    power = cell.get_group("pin", "X").get_groups("internal_power")
    assert [group["when"] for group in power] == ["!B", "B", "!A", "A"]


def test_header_templates_are_those_used(tmp_path):
    text = liberty.write([inverter()], CORNER, tmp_path)[0].read_text()
    library = parse_liberty(text)
    templates = [str(group.args[0].value) for group in library.get_groups("lu_table_template")
                 + library.get_groups("power_lut_template")]
    assert sorted(templates) == ["del_1_7_7", "driver_waveform_template", "power_inputs_1", "power_outputs_1"]
    assert library["delay_model"] == "table_lookup"
    assert library.get_group("operating_conditions")["voltage"] == 1.8
    assert len(library.get_attributes("voltage_map")) == len(liberty.voltage_map(CORNER))

    waveform = library.get_group("normalized_driver_waveform")
    slews, voltages = waveform.get_array("index_1")[0], waveform.get_array("index_2")[0]
    ramp = waveform.get_array("values")
    assert ramp[-1][-1] == pytest.approx(slews[-1] * voltages[-1] / 0.6)
    assert ramp[3][1] == pytest.approx(slews[3] * voltages[1] / 0.6)


def test_tiny_values_print_without_sign(tmp_path):
    result = inverter()
    result.arcs[0].rise_power.values[2][3] = -4e-11
    result.arcs[0].fall_power.values[2][3] = 6e-11
    text = liberty.write([result], CORNER, tmp_path)[0].read_text()
    assert "-0.0000000000" not in text
    assert "0.0000000001" in text


def test_latch_is_written_with_clock_constraints_and_templates(tmp_path):
    path = liberty.write([latch()], CORNER, tmp_path)[0]
    library = parse_liberty(path.read_text())
    cell = library.get_groups("cell")[0]

    templates = [str(group.args[0].value) for group in library.get_groups("lu_table_template")]
    assert sorted(templates) == ["constraint_3_0_1", "del_1_7_7", "driver_waveform_template", "vio_3_3_1"]
    assert library.get_group("lu_table_template", "vio_3_3_1")["variable_2"] == "constrained_pin_transition"
    assert library.get_group("lu_table_template", "constraint_3_0_1")["variable_1"] == "related_pin_transition"

    stored = cell.get_group("latch")
    assert stored.args == ["IQ", "IQ_N"]
    assert (stored["data_in"], stored["enable"]) == ("D", "SLEEP_B")

    d, q, sleep = (cell.get_group("pin", name) for name in ("D", "Q", "SLEEP_B"))
    assert sleep["clock"] == "true" and "clock" not in d
    assert q["function"] == "IQ"
    arcs = [(group["related_pin"], group["timing_type"], group["timing_sense"]) for group in q.get_groups("timing")]
    assert arcs == [("D", "combinational", "positive_unate"), ("SLEEP_B", "rising_edge", "non_unate")]

    checks = d.get_groups("timing")
    assert [(group["related_pin"], group["timing_type"]) for group in checks] == [("SLEEP_B", "setup_falling"),
                                                                                  ("SLEEP_B", "hold_falling")]
    for group in checks:
        assert [attribute.name for attribute in group.attributes] == ["related_pin", "timing_type"]
        assert group.get_group("rise_constraint").args == ["vio_3_3_1"]
        assert group.get_group("fall_constraint").args == ["vio_3_3_1"]

    pulse = sleep.get_group("timing")
    assert [attribute.name for attribute in pulse.attributes] == ["related_output_pin", "related_pin", "timing_type"]
    assert (pulse["related_output_pin"], pulse["timing_type"]) == ("Q", "min_pulse_width")
    assert pulse.get_group("rise_constraint").args == ["constraint_3_0_1"]
    assert pulse.get_groups("fall_constraint") == []


def test_constraint_tables_read_back_as_given(tmp_path):
    result = latch()
    assert constraint(result, "setup_falling").rise_constraint.values[1][0] == -0.16
    cell = cell_group(liberty.write([result], CORNER, tmp_path)[0])

    read = 0
    for tables in result.constraints:
        timing = next(group for group in cell.get_group("pin", tables.arc.pin).get_groups("timing")
                      if group["timing_type"] == tables.arc.timing_type)
        for kind in liberty.CONSTRAINT_KINDS:
            given = getattr(tables, kind)
            if given is None:
                continue
            table = timing.get_group(kind)
            assert table.get_array("index_1")[0].tolist() == given.index_1
            assert (table.get_array("index_2")[0].tolist() if "index_2" in table else []) == given.index_2
            assert table.get_array("values").tolist() == given.values
            read += 1
    assert read == 5


def test_cell_without_latch_writes_no_latch_or_clock(tmp_path):
    for path in liberty.write([inverter(), or2()], CORNER, tmp_path)[:2]:
        cell = cell_group(path)
        assert cell.get_groups("latch") == []
        assert not any("clock" in pin for pin in cell.get_groups("pin"))
        assert not re.search(r"clock|constraint|vio_", path.read_text())


def test_missing_table_is_left_out(tmp_path):
    result = inverter()
    result.arcs[0].rise_power = None
    result.arcs[0].fall_transition = None
    pin = cell_group(liberty.write([result], CORNER, tmp_path)[0]).get_group("pin", "X")
    assert pin.get_group("internal_power").get_groups("rise_power") == []
    assert pin.get_group("timing").get_groups("fall_transition") == []
    assert len(pin.get_group("timing").get_groups("rise_transition")) == 1


# ------------------------------------------------------------------------
# Writer inputs that must fail
# ------------------------------------------------------------------------

def broken(change):
    result = or2()
    change(result)
    return result


BROKEN = {
    "no capacitance":      (lambda r: r.capacitance.pop("A"), "no capacitance for input A"),
    "no max_transition":   (lambda r: r.max_transition.pop("SLEEP"), "no limit for input SLEEP"),
    "no max_capacitance":  (lambda r: r.max_capacitance.clear(), "no limit for output X"),
    "no function":         (lambda r: r.view.functions.clear(), "no function for output X"),
    "no leakage":          (lambda r: r.leakage.clear(), "no leakage states"),
    "negative leakage":    (lambda r: r.leakage.append(("", -1e-9)), "leakage .* is negative"),
    "zero area":           (lambda r: setattr(r, "area", 0.0), "area .* is not positive"),
    "short row":           (lambda r: r.arcs[0].cell_rise.values[3].pop(), "cell_rise of arc A->X"),
    "not a number":        (lambda r: r.arcs[1].fall_power.values[0].__setitem__(0, float("nan")),
                            "fall_power of arc SLEEP->X"),
    "descending index":    (lambda r: r.arcs[0].cell_fall.index_2.reverse(), "index_2 is not strictly ascending"),
    "no delay tables":     (lambda r: [setattr(r.arcs[0], kind, None) for kind in liberty.DELAY_KINDS],
                            "no delay tables for arc A->X"),
    "arc not in the view": (lambda r: r.view.arcs.pop(), "not in its view"),
    "unknown sense":       (lambda r: [setattr(arc, "timing_sense", "nokit_unate")
                                       for arc in (r.arcs[0].arc, r.view.arcs[0])], "unknown timing_sense"),
    "pg pin off the map":  (lambda r: r.view.pg_pins.__setitem__("VNOKIT", PgPin("VNOKIT", "primary_power")),
                            "VNOKIT .* voltage_map"),
    "no related rail":     (lambda r: setattr(r.view.pins["X"], "related_ground", ""), "related power or ground"),
    "wrong corner":        (lambda r: setattr(r, "corner", "ss_100C_1v60"), "not tt_025C_1v80"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_result_fails(tmp_path, name):
    change, message = BROKEN[name]
    with pytest.raises(FanloadError, match=message):
        liberty.write([broken(change)], CORNER, tmp_path)
    assert not (tmp_path / CORNER / "sky130_fd_sc_hd__nokit_or2_1.lib").exists()


def twice(result):
    result.constraints.append(constraint(result, "hold_falling"))


def infinite(result):
    constraint(result, "hold_falling").fall_constraint.values[1][2] = math.inf


LATCH_BROKEN = {
    "setup without fall":    (lambda r: setattr(constraint(r, "setup_falling"), "fall_constraint", None),
                              "setup_falling arc SLEEP_B->D of cell .*nokit_latch_1 has no fall_constraint"),
    "pulse width untabled":  (lambda r: setattr(constraint(r, "min_pulse_width"), "rise_constraint", None),
                              "min_pulse_width arc SLEEP_B->SLEEP_B .* neither"),
    "pin not an input":      (lambda r: setattr(constraint(r, "hold_falling").arc, "pin", "Q"),
                              "hold_falling arc SLEEP_B->Q of cell .*nokit_latch_1 does not constrain an input"),
    "related not an input":  (lambda r: setattr(constraint(r, "hold_falling").arc, "related_pin", "Q"),
                              "hold_falling arc Q->D .* does not constrain an input"),
    "unknown timing_type":   (lambda r: setattr(constraint(r, "setup_falling").arc, "timing_type", "nokit_falling"),
                              "nokit_falling arc SLEEP_B->D of cell .*nokit_latch_1 is not a constraint"),
    "same constraint twice": (twice, "hold_falling arc SLEEP_B->D .* given twice"),
    "infinite constraint":   (infinite, "fall_constraint of hold_falling arc SLEEP_B->D .* not a finite number"),
    "two-axis pulse width":  (lambda r: setattr(constraint(r, "min_pulse_width"), "rise_constraint",
                                                constraint(r, "setup_falling").rise_constraint),
                              "min_pulse_width arc SLEEP_B->SLEEP_B .* two axes"),
    "pulse width off Q":     (lambda r: setattr(constraint(r, "min_pulse_width").arc, "related_output_pin", "D"),
                              "names D, not an output, as related_output_pin"),
    "latch without enable":  (lambda r: setattr(r.view.latch, "enable", ""), "latch of cell .*nokit_latch_1 lacks"),
}


@pytest.mark.parametrize("name", LATCH_BROKEN)
def test_broken_latch_result_fails(tmp_path, name):
    change, message = LATCH_BROKEN[name]
    result = latch()
    change(result)
    with pytest.raises(FanloadError, match=message):
        liberty.write([result], CORNER, tmp_path)
    assert not (tmp_path / CORNER).exists()


def test_zero_leakage_state_is_written(tmp_path):
    result = or2()
    result.leakage[0] = (result.leakage[0][0], 0.0)
    assert cell_group(liberty.write([result], CORNER, tmp_path)[0]).get_groups("leakage_power")[0]["value"] == 0.0


def test_two_arcs_without_when_fail(tmp_path):
    result = xor2()
    for tables in result.arcs[:2]:
        tables.arc.when = ""
    result.view.arcs = [tables.arc for tables in result.arcs]
    with pytest.raises(FanloadError, match="arcs A->X .* need a distinct when"):
        liberty.write([result], CORNER, tmp_path)


def test_garbled_cell_file_fails(tmp_path):
    liberty.write([inverter()], CORNER, tmp_path)
    (tmp_path / CORNER / "sky130_fd_sc_hd__nokit_or2_1.lib").write_text('library ("x") {\n    cell ("y") {\n')
    with pytest.raises(FanloadError, match="nokit_or2_1.lib"):
        liberty.write([inverter()], CORNER, tmp_path)


# ------------------------------------------------------------------------
# Tools read the written files
# ------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FanloadError(f"{name} not found on PATH")
    return path


def opensta_output(path, folder):
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs done\nexit\n")
    done = subprocess.run([tool("sta"), "-no_init", "-no_splash", str(script)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return (done.stdout + done.stderr).strip()


def kapwr_buffer():
    return make_result(make_view("sky130_fd_sc_hd__nokit_kapwr_1", ["A"], "(A)",
                                 [("A", "positive_unate", "")], always_on=True, power="KAPWR"))


@pytest.mark.tools
@pytest.mark.parametrize("cells", [(inverter, or2), (xor2, kapwr_buffer)], ids=["inv-or2", "xor2-kapwr"])
def test_opensta_reads_written_files(tmp_path, cells):
    for path in liberty.write([make() for make in cells], CORNER, tmp_path):
        assert opensta_output(path, tmp_path) == "done"


@pytest.mark.tools
def test_opensta_warning_is_caught(tmp_path):
    path = liberty.write([or2()], CORNER, tmp_path)[0]
    path.write_text(path.read_text().replace('related_pin : "SLEEP";', 'related_pin : "NOKIT";'))
    assert "port NOKIT not found" in opensta_output(path, tmp_path)


@pytest.mark.tools
def test_yosys_reads_written_files(tmp_path):
    paths = liberty.write([inverter(), or2()], CORNER, tmp_path)
    for path, count in zip(paths, (1, 1, 2)):
        done = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"],
                              capture_output=True, text=True, timeout=120)
        output = done.stdout + done.stderr
        assert done.returncode == 0, output
        assert "warning" not in output.lower(), output
        assert f"Imported {count} cell types" in output, output


@pytest.mark.tools
def test_opensta_reads_written_latch(tmp_path):
    for path in liberty.write([latch()], CORNER, tmp_path):
        assert opensta_output(path, tmp_path) == "done"


@pytest.mark.tools
def test_yosys_reads_written_latch(tmp_path):
    for path in liberty.write([latch()], CORNER, tmp_path):
        done = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"],
                              capture_output=True, text=True, timeout=120)
        output = done.stdout + done.stderr
        assert done.returncode == 0, output
        assert "warning" not in output.lower(), output
        assert "Imported 1 cell types" in output, output


def test_arc_left_out_is_not_written(tmp_path):
    result = or2()
    left = result.arcs.pop()
    group = cell_group(liberty.write([result], CORNER, tmp_path)[0])
    related = [str(t["related_pin"]).strip('"') for pin in group.get_groups("pin") for t in pin.get_groups("timing")]
    assert left.arc.related_pin not in related and related
