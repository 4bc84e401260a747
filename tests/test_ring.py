# ------------------------------------------------------------------------
# test_ring.py  Ring prediction, measurement and gate
# ------------------------------------------------------------------------

from pathlib import Path
from string import Template

import pytest

from fanload import cli, ngspice, ring
from fanload.model import FanloadError, Table

CASES   = Path(__file__).parent / "cases"
CELLS   = CASES / "ring_cells.lib"
VDD     = 1.8


def hand_inverter() -> ring.RingTables:
    return ring.read_tables(CELLS, "hand_inv")


# ------------------------------------------------------------------------
# Command-line values
# ------------------------------------------------------------------------

def test_capacitance_takes_bare_fF_and_spice_suffixes():
    assert ring.capacitance("2", "--wire") == 2.0
    assert ring.capacitance("2f", "--wire") == pytest.approx(2.0)
    assert ring.capacitance("0.01p", "--wire") == pytest.approx(10.0)
    assert ring.wires("0,2,5f,10") == pytest.approx([0.0, 2.0, 5.0, 10.0])


@pytest.mark.parametrize("text", ["2,x", "-1", "2,,5", "1q", "nan", "2,2"])
def test_garbled_or_negative_wire_fails(text):
    with pytest.raises(FanloadError):
        ring.wires(text)


@pytest.mark.parametrize("stages", [None, 2, 4, 1, -3])
def test_stage_count_must_be_odd_and_at_least_three(stages):
    with pytest.raises(FanloadError):
        ring.stage_count(stages)


def test_stage_count_takes_three_and_five():
    assert ring.stage_count(3) == 3
    assert ring.stage_count(5) == 5


@pytest.mark.parametrize("arguments", [
    ["hand_inv", "--stages", "4", "--wire", "0"],
    ["hand_inv", "--wire", "0"],
    ["hand_inv", "--stages", "5", "--wire", "2,x"],
    ["hand_inv", "--stages", "5", "--wire", "-1"],
    ["hand_inv", "--stages", "5"],
    ["hand_two_outputs", "--stages", "5", "--wire", "0"],
    ["hand_buffer", "--stages", "5", "--wire", "0"],
    ["--stages", "5"],
])
def test_ring_command_refuses_with_exit_2(arguments):
    assert cli.main(["ring", *arguments, "--liberty", str(CELLS)]) == 2


@pytest.mark.parametrize("cell", ["nokit_fd_sc_hd__inv_1", "nokit_inv_1"])
def test_ring_of_a_cell_outside_the_netlist_exits_2_as_discover(cell, capsys):
    assert cli.main(["discover", cell]) == 2
    expected = capsys.readouterr().err
    assert cli.main(["ring", cell, "--stages", "3", "--wire", "0"]) == 2
    assert capsys.readouterr().err == expected
    assert "not found in" in expected and "fanload lib" not in expected


def test_stage_count_that_is_no_number_exits_2():
    with pytest.raises(SystemExit) as stop:
        cli.main(["ring", "hand_inv", "--stages", "five", "--wire", "0"])
    assert stop.value.code == 2


# ------------------------------------------------------------------------
# Tables read from Liberty
# ------------------------------------------------------------------------

def test_tables_of_the_hand_inverter():
    tables = hand_inverter()
    assert (tables.input, tables.output) == ("A", "Y")
    assert (tables.rise_capacitance, tables.fall_capacitance) == (0.002, 0.003)
    assert tables.cell_rise.values == [[0.030, 0.080], [0.050, 0.110]]
    assert tables.fall_power.values == [[0.002, 0.003], [0.0025, 0.004]]
    assert tables.rails == {"VGND": "primary_ground", "VPWR": "primary_power"}


@pytest.mark.parametrize("cell, message", [
    ("hand_two_outputs", "one output"),
    ("hand_buffer", "negative_unate"),
    ("hand_inv_no_capacitance", "fall_capacitance missing"),
    ("nokit_inv", "not found"),
])
def test_cell_a_ring_cannot_take_fails(cell, message):
    with pytest.raises(FanloadError, match=message):
        ring.read_tables(CELLS, cell)


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(FanloadError, match="not found"):
        ring.read_tables(tmp_path / "none.lib", "hand_inv")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CELLS.read_text().replace('values ("0.030, 0.080", "0.050, 0.110");',
                                                 'values ("0.030, 0.080", "0.050");'))
    with pytest.raises(FanloadError):
        ring.read_tables(garbled, "hand_inv")


# ------------------------------------------------------------------------
# Fixed point and prediction, worked by hand
# ------------------------------------------------------------------------
# With a 4 fF wire the hand inverter drives 0.006 pF on its rising edge (the
# next input's rise_capacitance 0.002 pF) and 0.007 pF on its falling edge,
# halfway and 60 % along index_2. Along index_1 the tables then read
#   rise_transition  0.040 + 0.25 (t - 0.01)     fall_transition  0.036 + 0.21 (t - 0.01)
#   cell_rise        0.055 + 0.25 (t - 0.01)     cell_fall        0.052 + 0.23 (t - 0.01)
#   rise_power       0.011 + 0.015 (t - 0.01)    fall_power       0.0026 + 0.008 (t - 0.01)
# A rising output follows a falling input, so tr = 0.0375 + 0.25 tf and
# tf = 0.0339 + 0.21 tr, which give tr = 0.045975 / 0.9475.

RISE_TRANSITION = 0.045975 / 0.9475
FALL_TRANSITION = 0.0339 + 0.21 * RISE_TRANSITION
RISE_DELAY      = 0.055 + 0.25 * (FALL_TRANSITION - 0.01)
FALL_DELAY      = 0.052 + 0.23 * (RISE_TRANSITION - 0.01)


def test_fixed_point_reaches_the_hand_transitions():
    tables = hand_inverter()
    loads = ring.stage_loads([tables] * 3, 4.0, 0.0)
    assert loads[0] == pytest.approx({"rise": 0.006, "fall": 0.007})
    transitions, passes = ring.fixed_point([tables] * 3, loads)
    assert passes < ring.MAX_PASSES
    for stage in transitions:
        assert stage["rise"] == pytest.approx(RISE_TRANSITION, abs=1e-4)
        assert stage["fall"] == pytest.approx(FALL_TRANSITION, abs=1e-4)


def test_period_is_the_hand_sum_of_rise_and_fall_delays():
    prediction = ring.predict([hand_inverter()] * 3, 4.0, 0.0, VDD)
    stage = prediction.stages[0]
    assert stage["rise"].delay == pytest.approx(RISE_DELAY, abs=2e-5)
    assert stage["fall"].delay == pytest.approx(FALL_DELAY, abs=2e-5)
    assert prediction.period == pytest.approx(3 * (RISE_DELAY + FALL_DELAY) * 1e3, abs=0.1)
    assert prediction.outside == []


def test_predicted_power_is_the_hand_energy_over_the_period():
    prediction = ring.predict([hand_inverter()] * 3, 4.0, 0.0, VDD)
    rise_energy = 0.011 + 0.015 * (FALL_TRANSITION - 0.01)
    fall_energy = 0.0026 + 0.008 * (RISE_TRANSITION - 0.01)
    energy = 3 * (rise_energy + fall_energy + 0.006 * VDD ** 2)          # pJ per period
    period = 3 * (RISE_DELAY + FALL_DELAY)                               # ns
    assert prediction.energy == pytest.approx(energy, rel=1e-3)
    assert prediction.power == pytest.approx(energy / period * 1e3, rel=1e-3)


def test_load_past_the_last_index_is_named_an_extrapolation():
    prediction = ring.predict([hand_inverter()] * 3, 10.0, 0.0, VDD)
    assert any("past the last index_2 0.011 pF" in text for text in prediction.outside)


def test_transitions_that_grow_without_bound_fail_after_the_pass_limit():
    tables = hand_inverter()
    steep = Table([0.01, 0.11], [0.001, 0.011], [[0.5, 0.6], [2.5, 2.7]])
    tables.rise_transition = steep
    tables.fall_transition = Table([0.01, 0.11], [0.001, 0.011], [[0.4, 0.45], [2.4, 2.8]])
    with pytest.raises(FanloadError, match=f"after {ring.MAX_PASSES} passes"):
        ring.predict([tables] * 3, 4.0, 0.0, VDD)


# ------------------------------------------------------------------------
# Gate, worst and slope
# ------------------------------------------------------------------------

def test_gate_at_its_limit():
    assert ring.within(9.9)
    assert ring.within(-9.9)
    assert not ring.within(10.1)
    assert not ring.within(-10.1)
    assert ring.error_pct(110.1, 100.0) == pytest.approx(10.1)


@pytest.mark.parametrize("reference", [0.0, -1.0])
def test_error_against_no_period_fails(reference):
    with pytest.raises(FanloadError, match="cannot be the reference"):
        ring.error_pct(1.0, reference)


def row(wire: float, predicted: float, simulated: float) -> ring.Row:
    half = predicted / 2e3
    stage = {edge: ring.StageEdge(0, edge, 0.05, 0.005, half, 0.05, None, []) for edge in ring.EDGES}
    return ring.Row(ring.Prediction(wire, 0.0, VDD, 2, [stage]), ring.Measured(simulated, 100.0, 17))


def test_worst_of_two_wires_in_both_orders():
    small, large = row(0.0, 103.0, 100.0), row(10.0, 88.0, 100.0)
    assert ring.worst([small, large]) is large
    assert ring.worst([large, small]) is large
    assert large.error == pytest.approx(-12.0)
    assert not large.ok and small.ok


def test_worst_of_no_rows_fails():
    with pytest.raises(FanloadError):
        ring.worst([])


def test_slope_of_the_study_periods():
    # the study's periods at 0, 2, 5 and 10 fF give its own 65.8 ps/fF
    assert ring.slope([0, 2, 5, 10], [862, 994, 1191, 1520]) == pytest.approx(65.8, abs=0.05)
    assert ring.slope([0, 2, 5, 10], [862 + 66 * w for w in (0, 2, 5, 10)]) == pytest.approx(66.0)
    assert ring.slope([5], [1191]) is None
    with pytest.raises(FanloadError):
        ring.slope([0, 2], [1])


# ------------------------------------------------------------------------
# Measurement on a source of known period
# ------------------------------------------------------------------------

def pulse_run(source: str, tstop: str) -> ngspice.Run:
    text, names = ring.measurements("n1", 0.9, ["VPWR"])
    deck = Template((CASES / "ring_pulse.sp").read_text()).substitute(
        source=source, tstop=tstop, measurements=text)
    return ngspice.Run(name="ring_pulse", deck=deck, expects=names, may_miss=["rise_*", "period", "q*"])


@pytest.mark.ngspice
def test_period_of_a_one_nanosecond_pulse(tmp_path):
    run = pulse_run("pulse(0 1.8 100p 50p 50p 450p 1n)", "18n")
    results = ngspice.run([run], jobs=1, build=tmp_path, progress=False)[0]
    measured = ring.read_measurements(results, ["VPWR"], VDD, run.name)
    assert measured.period == pytest.approx(1000.0, abs=0.5)
    assert measured.crossings == 18
    assert measured.power == pytest.approx(1800.0, rel=1e-3)      # 1.8 V times 1 mA
    assert measured.energy == pytest.approx(1800.0, rel=1e-3)     # 1.8 mW for 1 ns, in fJ


@pytest.mark.ngspice
def test_source_that_stops_after_six_cycles_fails_with_its_count(tmp_path):
    points = ["0 0"]
    for cycle in range(6):
        start = 100 + 1000 * cycle
        points += [f"{start}p 0", f"{start + 50}p 1.8", f"{start + 500}p 1.8", f"{start + 550}p 0"]
    run = pulse_run(f"pwl({' '.join(points)})", "18n")
    results = ngspice.run([run], jobs=1, build=tmp_path, progress=False)[0]
    with pytest.raises(FanloadError, match="reached 6 rising crossings"):
        ring.read_measurements(results, ["VPWR"], VDD, run.name)


def test_garbled_measurement_fails():
    results = {f"rise_{k}": k * 1e-9 for k in range(1, ring.CROSSINGS + 1)}
    results.update(period=None, qVPWR_start=-1e-12, qVPWR_end=-2e-12)
    with pytest.raises(FanloadError, match="not measured"):
        ring.read_measurements(results, ["VPWR"], VDD, "garbled")
    results.update(period=3e-9)
    with pytest.raises(FanloadError, match="disagrees"):
        ring.read_measurements(results, ["VPWR"], VDD, "garbled")


# ------------------------------------------------------------------------
# A ring miss leaves the cell out
# ------------------------------------------------------------------------

def written_cells(root: Path, corner: str, names: list[str]) -> None:
    folder = root / "build" / "lib" / corner
    folder.mkdir(parents=True)
    for name in names:
        (folder / f"{name}.lib").write_text(f'library ("x") {{\n    cell ("{name}") {{\n        area : 1.0;\n'
                                            f'    }}\n}}\n')


def test_missed_ring_leaves_its_cell_out_and_a_pass_puts_it_back(tmp_path, monkeypatch, capsys):
    corner = "tt_025C_1v80"
    written_cells(tmp_path, corner, ["cell_a", "cell_b"])
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    monkeypatch.chdir(tmp_path)

    case = ring.Case("cell_a", 3, (0.0, 10.0))
    cell = type("RingCellStub", (), {"name": "cell_a", "corner": type("CornerStub", (), {"name": corner})})
    arguments = cli.parser().parse_args(["ring"])
    missed = ring.Outcome(case, cell, None, [row(0.0, 97.0, 100.0), row(10.0, 88.0, 100.0)])
    cli._leave_out_missed(arguments, [missed], "fanload ring")
    printed = capsys.readouterr().err
    assert "fanload-ring:cell_a/tt_025C_1v80  ring period -12.00 % against ngspice at wire 10 fF" in printed
    assert "no row in signoff/pending: fanload-ring:cell_a/tt_025C_1v80" in printed
    library = (tmp_path / "build" / "lib" / f"{corner}.lib").read_text()
    assert 'cell ("cell_a")' not in library and 'cell ("cell_b")' in library

    passed = ring.Outcome(case, cell, None, [row(0.0, 97.0, 100.0), row(10.0, 95.0, 100.0)])
    cli._leave_out_missed(arguments, [passed], "fanload ring")
    assert "put back" in capsys.readouterr().err
    assert 'cell ("cell_a")' in (tmp_path / "build" / "lib" / f"{corner}.lib").read_text()


# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

def hand_outcome(study: bool) -> ring.Outcome:
    from fanload import characterize, kit

    name = "study_inverter" if study else "hand_inv"
    corner = kit.Corner("study_027C_1v80" if study else "tt_025C_1v80", "tt", VDD, 27.0 if study else 25.0)
    conds = characterize.Conditions(VDD, 0.5, 0.5, 0.2, 0.8, 1.0)
    cell = ring.RingCell(name, ["A", "VGND", "VPWR", "Y"], "", "", [], {"VPWR": VDD, "VGND": 0.0}, ["VPWR"],
                         "A", "Y", corner, conds)
    case = ring.Case(name, 5, (0.0, 10.0), 10.0 if study else 0.0)
    return ring.Outcome(case, cell, hand_inverter(), [row(0.0, 820.0, 862.0), row(10.0, 1400.0, 1520.0)])


def test_reports_of_a_hand_made_ring():
    import json

    outcomes = [hand_outcome(False), hand_outcome(True)]
    text = ring.text_report(outcomes)
    assert "-4.87" in text and "-7.89" in text
    assert "slope of period against wire: predicted 58.0 ps/fF, ngspice 65.8 ps/fF, study 65.8 ps/fF" in text
    document = ring.rst(outcomes, "fanload ring --rst doc/ring.rst")
    assert document.startswith(".. Generated by fanload ring --rst doc/ring.rst; do not edit.\n")
    for heading in ("1 Periods", "2 Slopes, energy and power", "3 Reference inverter study"):
        assert heading in document
    assert "the study's hand estimate of 685 ps lies -20.5 %" in document
    found = json.loads(json.dumps([ring.to_json(outcome) for outcome in outcomes]))
    assert found[0]["rows"][1]["error_pct"] == pytest.approx(-7.894736842)
    assert found[1]["slope_ps_per_ff"]["ngspice"] == pytest.approx(65.8)
