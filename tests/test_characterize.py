# ------------------------------------------------------------------------
# test_characterize.py  Measurement definitions against hand figures
# ------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from fanload import characterize as ch
from fanload import kit, ngspice
from fanload.model import Arc, Cell, CellView, Device, FanloadError, PgPin, Pin, Table

CASES = Path(__file__).parent / "cases"
VDD = 1.8

# per-square on-currents of the right order, used only to size run times
ON_CURRENT = {"sky130_fd_pr__nfet_01v8": 1.2e-4, "sky130_fd_pr__pfet_01v8_hvt": 2.5e-5}


def case_cell(name: str) -> Cell:
    text = (CASES / "inverter_loads.spice").read_text()
    block = re.search(rf"^\.subckt {name} .*?^\.ends$", text, re.S | re.M).group(0)
    devices = [
        Device("X1", "nfet", "sky130_fd_pr__nfet_01v8", "Y", "A", "VGND", "VNB", 0.42, 0.15),
        Device("X2", "pfet", "sky130_fd_pr__pfet_01v8_hvt", "Y", "A", "VPWR", "VPB", 0.84, 0.15),
    ]
    return Cell(name, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], devices, block)


def case_job(name: str, tmp_path) -> ch.Job:
    cell = case_cell(name)
    pg = {"VGND": PgPin("VGND", "primary_ground"), "VNB": PgPin("VNB", "pwell"),
          "VPB": PgPin("VPB", "nwell"), "VPWR": PgPin("VPWR", "primary_power")}
    pins = {"A": Pin("A", "input", "VPWR", "VGND"), "Y": Pin("Y", "output", "VPWR", "VGND")}
    arc = Arc("Y", "A", "combinational", "negative_unate", "", [{}])
    view = CellView(name, ["A"], ["Y"], pins, pg, {"Y": "(!A)"}, {}, [arc])
    conds = ch.Conditions(VDD, 0.5, 0.5, 0.2, 0.8, 1.0)
    return ch.Job(cell, view, kit.corner("tt_025C_1v80"), conds, ON_CURRENT)


@pytest.fixture(autouse=True)
def own_build(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "BUILD", tmp_path / "build")


# ------------------------------------------------------------------------
# Pure figures
# ------------------------------------------------------------------------

def test_ramp_of_liberty_transition():
    conds = ch.Conditions(VDD, 0.5, 0.5, 0.2, 0.8, 1.0)
    assert conds.ramp(0.06) == pytest.approx(0.1e-9)
    assert conds.transition(60e-12) == pytest.approx(0.06)


def test_slowest_picks_largest_in_both_orders():
    assert ch.slowest([0.1, 0.3]) == 0.3
    assert ch.slowest([0.3, 0.1]) == 0.3
    assert ch.slowest([None, 0.2]) == 0.2


def test_slowest_of_nothing_fails():
    with pytest.raises(FanloadError):
        ch.slowest([None, None])


def test_pin_capacitance_takes_largest_side_state_in_both_orders():
    labels = [("rise", {"B": 0}), ("fall", {"B": 0}), ("rise", {"B": 1}), ("fall", {"B": 1})]
    results = {"charge_0": -1.8e-15, "charge_1": 3.6e-15, "charge_2": -3.6e-15, "charge_3": 1.8e-15}
    assert ch.pin_capacitance(results, labels, VDD) == pytest.approx((0.002, 0.002))
    swapped = {"charge_0": -3.6e-15, "charge_1": 1.8e-15, "charge_2": -1.8e-15, "charge_3": 3.6e-15}
    assert ch.pin_capacitance(swapped, labels, VDD) == pytest.approx((0.002, 0.002))


def test_leakage_counts_supplies_only():
    vectors = [{"A": 0}, {"A": 1}]
    results = {"iVPWR_0": -1e-9, "iVGND_0": 1e-9, "iVPWR_1": -2e-9, "iVGND_1": 2e-9}
    states = ch.leakage_power(results, vectors, {"VPWR": 1.8, "VGND": 0.0})
    assert states == [("!A", pytest.approx(1.8)), ("A", pytest.approx(3.6))]


def test_crossing_load_brackets_and_extends():
    table = Table([0.01], [0.001, 0.01, 0.1], [[0.05, 0.4, 2.0]])
    assert ch.crossing_load(table, 0, 1.5) == (0.01, 0.1)
    assert ch.crossing_load(table, 0, 0.4) == (0.001, 0.01)
    assert ch.crossing_load(table, 0, 2.5) == (0.1, 0.4)


def test_bisection_sides():
    steps = {f"slew_{i}": 1.6e-9 for i in range(ch.MAXCAP_STEPS)}
    steps.update({f"load_{i}": 1e-13 for i in range(ch.MAXCAP_STEPS)}, low=1e-13, high=2e-13)
    with pytest.raises(FanloadError, match="below its bracket"):
        ch.bisection_result(steps, 1.5, 1.0)
    steps.update({f"slew_{i}": 1.4e-9 for i in range(ch.MAXCAP_STEPS)})
    assert ch.bisection_result(steps, 1.5, 1.0) is None
    steps["slew_3"] = 1.6e-9
    assert ch.bisection_result(steps, 1.5, 1.0) == pytest.approx(0.1)


def input_view(inputs: list[str]) -> CellView:
    pins = {name: Pin(name, "input", "VPWR", "VGND") for name in inputs}
    pins["X"] = Pin("X", "output", "VPWR", "VGND")
    return CellView("inputs_only", inputs, ["X"], pins, {}, {}, {}, [])


def test_side_vectors_of_two_inputs():
    view = input_view(["A", "SLEEP"])
    assert ch.side_vectors(view, "A") == [{"SLEEP": 0}, {"SLEEP": 1}]
    assert ch.side_vectors(view, "SLEEP") == [{"A": 0}, {"A": 1}]


def test_side_vectors_of_three_inputs_omit_the_pin():
    view = input_view(["A", "B", "C"])
    for pin in view.inputs:
        vectors = ch.side_vectors(view, pin)
        others = [name for name in view.inputs if name != pin]
        assert len(vectors) == 4
        assert all(list(vector) == others for vector in vectors)
        assert sorted(tuple(vector.values()) for vector in vectors) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_negative_or_non_unate_arc_edges():
    arc = Arc("Y", "A", "combinational", "negative_unate", "", [{}])
    assert ch.arc_edges(arc, "rise")[0].in_edge == "fall"
    arc = Arc("Y", "A", "combinational", "positive_unate", "", [{}])
    assert ch.arc_edges(arc, "fall")[0].in_edge == "fall"
    with pytest.raises(FanloadError):
        ch.arc_edges(Arc("Y", "A", "rising_edge", "non_unate", "", [{}]), "rise")


# ------------------------------------------------------------------------
# The latch
# ------------------------------------------------------------------------

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def latch_view():
    from switch_inputs import kit_view

    return kit_view(LATCH)


def latch_arc(view, timing_type):
    return next(arc for arc in view.arcs if arc.timing_type == timing_type)


@pytest.mark.parametrize("out_edge, data, state", [("rise", 1, 0), ("fall", 0, 1)])
def test_opening_edge_starts_from_the_opposite_stored_value(out_edge, data, state):
    view = latch_view()
    edges = ch.arc_edges(latch_arc(view, "rising_edge"), out_edge, view)
    assert [(edge.in_edge, edge.side) for edge in edges] == [("rise", (("D", data), ("IQ", state)))]


def test_opening_edge_needs_the_view():
    view = latch_view()
    with pytest.raises(FanloadError, match="needs the latch"):
        ch.arc_edges(latch_arc(view, "rising_edge"), "rise")


def test_stored_state_is_a_guess_on_the_stored_net():
    view = latch_view()
    text = ch.side_sources(view, VDD, (("D", 1), ("IQ", 0)))
    assert "VD        D        0 1.8" in text
    assert text.endswith(".nodeset v(xdut.a_476_47#)=1.8")
    assert "IQ" not in text
    assert ch.side_sources(view, VDD, (("D", 0), ("IQ", 1))).endswith("=0")


def test_latch_leakage_states_follow_the_data_while_open():
    vectors = ch.input_vectors(latch_view())
    assert len(vectors) == 6
    assert {"D": 0, "SLEEP_B": 1, "IQ": 1} not in vectors and {"D": 1, "SLEEP_B": 1, "IQ": 1} in vectors
    assert {"D": 1, "SLEEP_B": 0, "IQ": 0} in vectors


def test_latch_leakage_names_the_state_by_its_output():
    vectors = [{"D": 1, "SLEEP_B": 0, "IQ": 0}]
    results = {"iVPWR_0": -2e-12, "iVGND_0": 2e-12}
    assert ch.leakage_power(results, vectors, {"VPWR": VDD, "VGND": 0.0}, "Q") == \
        [("D&!SLEEP_B&!Q", pytest.approx(3.6e-3))]
    with pytest.raises(FanloadError, match="output pin that shows it"):
        ch.leakage_power(results, vectors, {"VPWR": VDD, "VGND": 0.0})


def test_latch_pin_capacitance_runs_both_stored_states():
    view = latch_view()
    assert ch.side_vectors(view, "D") == [{"SLEEP_B": 0, "IQ": 0}, {"SLEEP_B": 0, "IQ": 1},
                                          {"SLEEP_B": 1, "IQ": 0}, {"SLEEP_B": 1, "IQ": 1}]


@pytest.mark.parametrize("first, fails", [(0.17, False), (0.19, True)])
def test_opening_edge_must_start_at_the_stored_rail(first, fails):
    view = latch_view()
    edge = ch.arc_edges(latch_arc(view, "rising_edge"), "rise", view)[0]
    cell = Cell(LATCH, [], [], "")
    job = ch.Job(cell, view, None, ch.Conditions(VDD, 0.5, 0.5, 0.2, 0.8, 1.0), {})
    found = ch.PointResult(0.2, 0.05, 0.01, first, VDD)
    if fails:
        with pytest.raises(FanloadError, match="not at the stored state's 0 V"):
            ch.check_stored_start(job, edge, found, "deck")
    else:
        ch.check_stored_start(job, edge, found, "deck")


@pytest.mark.parametrize("level, fails", [(0.17, False), (0.19, True)])
def test_leakage_state_must_hold_its_output(level, fails):
    view = latch_view()
    vectors = [{"D": 1, "SLEEP_B": 0, "IQ": 1}, {"D": 1, "SLEEP_B": 0, "IQ": 0}]
    results = {"stored_0": VDD, "stored_1": level}
    if fails:
        with pytest.raises(FanloadError, match="run 1 with D=1 SLEEP_B=0 IQ=0"):
            ch.check_states(view, results, vectors, VDD, "leakage")
    else:
        ch.check_states(view, results, vectors, VDD, "leakage")


def test_latch_output_is_the_pin_of_the_state():
    assert ch.latch_output(latch_view()) == "Q"


# ------------------------------------------------------------------------
# Second simulations and hand figures
# ------------------------------------------------------------------------

@pytest.mark.ngspice
def test_pin_capacitance_of_plain_capacitor(tmp_path):
    plain, loaded = case_job("fanload_case_inverter", tmp_path), case_job("fanload_case_inverter_cap", tmp_path)
    runs = [ch.pincap_run(job, "A", 0.0005) for job in (plain, loaded)]
    found = ngspice.run([run for run, _ in runs], jobs=2)
    plain_rise, plain_fall = ch.pin_capacitance(found[0], runs[0][1], VDD)
    loaded_rise, loaded_fall = ch.pin_capacitance(found[1], runs[1][1], VDD)
    assert loaded_rise - plain_rise == pytest.approx(0.010, rel=0.01)
    assert loaded_fall - plain_fall == pytest.approx(0.010, rel=0.01)


@pytest.mark.ngspice
def test_leakage_of_resistor_to_rail(tmp_path):
    job = case_job("fanload_case_inverter_leak", tmp_path)
    run, vectors = ch.leakage_run(job)
    states = ch.leakage_power(ngspice.run([run], jobs=1)[0], vectors, job.view.rail_voltages(VDD))
    # 1.8 V over 1 Mohm is 3240 nW; the resistor on A is fed by the input, not a supply
    for _, power in states:
        assert power == pytest.approx(VDD * VDD / 1e6 * 1e9, rel=1e-3)


def test_each_point_names_its_own_measurements(tmp_path):
    # ngspice keeps a measurement after its run, so a shared name would echo the last point's value.
    job = case_job("fanload_case_inverter", tmp_path)
    edge = ch.arc_edges(job.view.arcs[0], "rise")[0]
    run = ch.arc_run(job, edge, [ch.Point(0.01, 0.001), ch.Point(0.1, 0.01)])
    names = re.findall(r"^meas tran (\S+)", run.deck, re.M)
    assert len(names) == len(set(names)) and {"delay_1", "slew_1", "qVPWR_1"} <= set(names)


def test_bisection_clears_its_measurement_each_step(tmp_path):
    job = case_job("fanload_case_inverter", tmp_path)
    edge = ch.arc_edges(job.view.arcs[0], "rise")[0]
    loop = ch.maxcap_run(job, edge, 0.01, 0.01, 0.2, 0.5).deck.split("while step")[1]
    assert loop.index("echo \"slew_") < loop.index("unlet slew") < loop.index("let step = step + 1")


@pytest.mark.ngspice
def test_energy_less_load_charge_on_rise_only(tmp_path):
    job = case_job("fanload_case_inverter", tmp_path)
    arc = job.view.arcs[0]
    sim = ch.ArcSimulator(jobs=2)
    points = [ch.Point(0.05, 0.005), ch.Point(0.05, 0.05)]
    edges = {edge: ch.arc_edges(arc, edge)[0] for edge in ("rise", "fall")}
    sim.measure([(job, edges["rise"], points), (job, edges["fall"], points)])
    rise = [sim.result(job, edges["rise"], p).energy for p in points]
    fall = [sim.result(job, edges["fall"], p).energy for p in points]
    # 45 fF more load is 0.146 pJ of C*V^2; only the cell's own energy may remain
    assert abs(rise[1] - rise[0]) < 0.02
    assert abs(fall[1] - fall[0]) < 0.02
    # the falling output's own energy may be slightly negative: the rising gate returns charge to VPWR through the pfet
    assert 0 < rise[0] < 0.02 and abs(fall[0]) < 0.02


@pytest.mark.ngspice
def test_max_capacitance_meets_limit_in_second_run(tmp_path):
    job = case_job("fanload_case_inverter", tmp_path)
    edge = ch.arc_edges(job.view.arcs[0], "rise")[0]
    limit = 0.5
    found = ngspice.run([ch.maxcap_run(job, edge, 0.01, 0.01, 0.2, limit)], jobs=1)[0]
    load = ch.bisection_result(found, limit, 1.0)
    sim = ch.ArcSimulator(jobs=1)
    sim.measure([(job, edge, [ch.Point(0.01, round(load, 10))])])
    assert sim.result(job, edge, ch.Point(0.01, round(load, 10))).transition == pytest.approx(limit, rel=0.01)


def test_still_output_at_either_rail_just_inside_and_past_the_band():
    band = ch.RAIL_BAND * VDD
    assert ch.PointResult(None, None, None, 0.0, band * 0.99).still(VDD)
    assert not ch.PointResult(None, None, None, 0.0, band * 1.01).still(VDD)
    assert ch.PointResult(None, None, None, VDD, VDD - band * 0.99).still(VDD)
    assert not ch.PointResult(None, None, None, VDD, VDD - band * 1.01).still(VDD)
    # reached the other rail: it moved, only the measurement is missing
    assert not ch.PointResult(None, None, None, 0.0, VDD).still(VDD)


@pytest.mark.ngspice
def test_energy_against_power_integral_of_second_deck(tmp_path):
    job = case_job("fanload_case_inverter", tmp_path)
    edge = ch.arc_edges(job.view.arcs[0], "rise")[0]
    point = ch.Point(0.1, 0.01)
    sim = ch.ArcSimulator(jobs=1)
    sim.measure([(job, edge, [point])])
    energy = sim.result(job, edge, point).energy

    # same stimulus, energy as the integral of each supply's V*I, load charge taken off
    ramp = job.conds.ramp(point.transition)
    deck = "\n".join([
        "* second energy deck",
        f'.lib "{kit.models()}" tt',
        ".temp 25",
        job.cell.text,
        "VVPWR VPWR 0 1.8", "VVPB VPB 0 1.8", "VVGND VGND 0 0", "VVNB VNB 0 0",
        f"Vin A 0 pwl(0 1.8 50p 1.8 {50e-12 + ramp:.6e} 0)",
        "Xdut A VGND VNB VPB VPWR Y fanload_case_inverter",
        f"Cload Y 0 {point.load * 1e-12:.6e}",
        ".control", "set num_threads=1", "tran 0.1p 2n",
        "let power = -(v(VPWR) * i(VVPWR) + v(VPB) * i(VVPB))",
        "meas tran supplied integ power from=0 to=2n",
        'echo "supplied = $&supplied"', ".endc", ".end", ""])
    found = ngspice.run([ngspice.Run("second_energy", deck, ["supplied"])], jobs=1)[0]
    second = (found["supplied"] - point.load * 1e-12 * VDD * VDD) * 1e12
    assert energy == pytest.approx(second, rel=0.05)


def header_of(**changes):
    header = {f"{stem}_{edge}": value
              for stem, value in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                  ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))
              for edge in ("rise", "fall")}
    header["slew_derate_from_library"] = 1.0
    header.update(changes)
    return header


def test_conditions_from_header():
    conds = ch.conditions(header_of(), VDD)
    assert (conds.input_mid, conds.output_mid, conds.slew_low, conds.slew_high) == (0.5, 0.5, 0.2, 0.8)


def test_conditions_with_unequal_rise_and_fall_fail():
    with pytest.raises(FanloadError, match="output_threshold_pct"):
        ch.conditions(header_of(output_threshold_pct_fall=40.0), VDD)


def test_conditions_without_threshold_fail():
    header = header_of()
    del header["slew_upper_threshold_pct_fall"]
    with pytest.raises(FanloadError, match="lacks"):
        ch.conditions(header, VDD)


def test_unknown_model_has_no_resistance():
    cell = case_cell("fanload_case_inverter")
    with pytest.raises(FanloadError, match="no on-current measured"):
        ch.output_resistance(cell, "Y", "rise", {"sky130_fd_pr__nfet_01v8": 1e-4}, VDD)
