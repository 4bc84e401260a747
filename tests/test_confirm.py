# ------------------------------------------------------------------------
# test_confirm.py  Planned runs, judgement and ngspice confirmation
# ------------------------------------------------------------------------

import dataclasses
import math
import re

import pytest

from fanload import characterize as ch
from fanload import cli, confirm, kit, liberty, netlist, ngspice, switch
from fanload.discover import discover
from fanload.model import FanloadError
from switch_inputs import CASES, KIT_ION, VOLTAGES, kit_view

VDD    = 1.8
CORNER = "tt_025C_1v80"


def kinds(steps):
    return [step.kind for step in steps]


def without_arc(view, related_pin):
    return dataclasses.replace(view, arcs=[arc for arc in view.arcs if arc.related_pin != related_pin])


def flipped(view, related_pin):
    opposite = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    arcs = [dataclasses.replace(arc, timing_sense=opposite[arc.timing_sense]) if arc.related_pin == related_pin
            else arc for arc in view.arcs]
    return dataclasses.replace(view, arcs=arcs)


# ------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------

def test_isolation_clamps_are_non_arc_runs():
    steps = confirm.plan(kit_view("lpflow_inputiso1p_1"))
    assert len(steps) == 8
    clamps = [step for step in steps if step.pin == "A" and dict(step.side) == {"SLEEP": 1}]
    assert [(step.kind, step.edge, step.start, step.end) for step in clamps] == [
        ("non-arc", "rise", 1, 1), ("non-arc", "fall", 1, 1)]
    arcs = [step for step in steps if step.kind == "arc"]
    assert {(step.pin, step.edge, step.start, step.end) for step in arcs} == {
        ("A", "rise", 0, 1), ("A", "fall", 1, 0), ("SLEEP", "rise", 0, 1), ("SLEEP", "fall", 1, 0)}


def test_removed_arc_becomes_non_arc_runs():
    steps = confirm.plan(without_arc(kit_view("lpflow_inputiso1p_1"), "SLEEP"))
    sleep = [step for step in steps if step.pin == "SLEEP" and dict(step.side) == {"A": 0}]
    assert [(step.kind, step.start) for step in sleep] == [("non-arc", 0), ("non-arc", 1)]


def test_flipped_sense_expects_the_other_direction():
    steps = confirm.plan(flipped(kit_view("lpflow_inputiso1p_1"), "A"))
    rising = next(step for step in steps if step.pin == "A" and step.edge == "rise" and step.kind == "arc")
    assert (rising.start, rising.end) == (1, 0)
    assert rising.arc == "A->X combinational negative_unate"


def test_latch_runs_skip_states_that_cannot_exist():
    steps = confirm.plan(kit_view("lpflow_inputisolatch_1"))
    assert kinds(steps).count("capture") == 2 and len(steps) == 14
    transparent = [step for step in steps if step.pin == "D" and dict(step.side)["SLEEP_B"] == 1]
    assert [(step.edge, dict(step.side)["IQ"], step.kind) for step in transparent] == [
        ("rise", 0, "arc"), ("fall", 1, "arc")]
    opening = [step for step in steps if step.pin == "SLEEP_B" and step.kind == "arc"]
    assert {(dict(step.side)["D"], dict(step.side)["IQ"], step.start, step.end) for step in opening} == {
        (1, 0, 0, 1), (0, 1, 1, 0)}
    assert all(len(step.phases) == 4 for step in steps)


def test_latch_state_is_set_with_the_latch_open():
    steps = confirm.plan(kit_view("lpflow_inputisolatch_1"))
    step = next(step for step in steps if step.pin == "SLEEP_B" and step.kind == "arc"
                and dict(step.side) == {"D": 1, "IQ": 0})
    assert [dict(phase) for phase in step.phases] == [
        {"D": 0, "SLEEP_B": 1}, {"D": 0, "SLEEP_B": 0}, {"D": 1, "SLEEP_B": 0}, {"D": 1, "SLEEP_B": 1}]


def test_capture_closes_then_moves_the_data():
    steps = confirm.plan(kit_view("lpflow_inputisolatch_1"))
    capture = [step for step in steps if step.kind == "capture"]
    assert [(step.edge, step.start, step.judged_phase) for step in capture] == [("fall", 0, 1), ("fall", 1, 1)]
    assert [dict(phase) for phase in capture[0].phases] == [
        {"D": 0, "SLEEP_B": 1}, {"D": 0, "SLEEP_B": 0}, {"D": 1, "SLEEP_B": 0}, {"D": 1, "SLEEP_B": 0}]


def test_three_state_runs_have_a_weak_source_opposite_the_driven_level():
    steps = confirm.plan(kit_view("einvp_1"))
    holds = [step for step in steps if step.kind == "hold"]
    assert len(holds) == 8
    assert {(dict(step.side)["TE"], step.weak, step.start) for step in holds} == {
        (0, 0, "Z"), (0, 1, "Z"), (1, 0, 0), (1, 1, 0), (1, 0, 1), (1, 1, 1)}
    enable = next(step for step in steps if step.arc.startswith("TE->Z three_state_enable")
                  and dict(step.side) == {"A": 0})
    assert (enable.edge, enable.start, enable.end, enable.weak) == ("rise", "Z", 1, 0)
    disable = next(step for step in steps if step.arc.startswith("TE->Z three_state_disable")
                   and dict(step.side) == {"A": 1})
    assert (disable.edge, disable.start, disable.end, disable.weak) == ("fall", 0, "Z", 1)


def test_arc_against_its_truth_table_is_a_conflict():
    view = kit_view("einvp_1")
    arcs = [dataclasses.replace(arc, timing_sense="negative_unate") if arc.timing_type == "three_state_enable"
            else arc for arc in view.arcs]
    steps = confirm.plan(dataclasses.replace(view, arcs=arcs))
    both = [step for step in steps if step.pin == "TE" and step.edge == "fall"]
    assert both and all(step.kind == "non-arc" and "several arcs" in step.conflict for step in both)

    arcs = [dataclasses.replace(arc, timing_type="three_state_disable") for arc in view.arcs
            if arc.timing_type == "three_state_enable"]
    steps = confirm.plan(dataclasses.replace(view, arcs=arcs))
    rising = [step for step in steps if step.pin == "TE" and step.edge == "rise"]
    assert [(step.kind, step.start, step.weak) for step in rising] == [("non-arc", "Z", 0), ("non-arc", "Z", 1)] * 2
    assert "gives Z before the edge and 1 after it" in rising[0].conflict


def test_opening_edge_without_state_is_a_conflict_where_q_holds():
    view = kit_view("lpflow_inputisolatch_1")
    arcs = [dataclasses.replace(arc, vectors=[]) if arc.timing_type == "rising_edge" else arc for arc in view.arcs]
    steps = confirm.plan(dataclasses.replace(view, arcs=arcs))
    rising = [step for step in steps if step.pin == "SLEEP_B" and step.edge == "rise"]
    assert sorted((step.kind, bool(step.conflict)) for step in rising) == [
        ("arc", False), ("arc", False), ("non-arc", True), ("non-arc", True)]


def test_floating_throughout_runs_at_both_source_levels():
    steps = confirm.plan(kit_view("einvp_1"))
    floating = [step for step in steps if step.kind == "non-arc" and step.pin == "A"]
    assert [(step.edge, step.start, step.weak) for step in floating] == [
        ("rise", "Z", 0), ("rise", "Z", 1), ("fall", "Z", 0), ("fall", "Z", 1)]


# ------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------

def arc_step(start=0, end=1, weak=None):
    return confirm.Step("arc", "X", "A", "rise", (("B", 1),), start, end, ((("A", 0),), (("A", 1),)), weak,
                        "A->X combinational positive_unate")


def still_step(level=1):
    return confirm.Step("non-arc", "X", "A", "rise", (("B", 0),), level, level, ((("A", 0),), (("A", 1),)))


def arc_results(begin=0.0, end=VDD, delay=5e-11):
    return {"vbegin_0": begin, "vmin_0": min(begin, end), "vmax_0": max(begin, end), "vend_0": end,
            "delay_0": delay}


def still_results(begin=VDD, low=VDD, high=VDD, end=VDD, cross=None):
    return {"vbegin_0": begin, "vmin_0": low, "vmax_0": high, "vend_0": end, "cross_0": cross}


BAND = confirm.RAIL_BAND * VDD


def test_arc_confirmed_with_its_delay():
    verdict = confirm.judge(arc_step(), arc_results(), 0, VDD, 1e-9)
    assert verdict.confirmed and verdict.delay == pytest.approx(0.05)


@pytest.mark.parametrize("begin, confirmed", [(BAND, True), (BAND + 1e-3, False)])
def test_arc_start_band_edge(begin, confirmed):
    assert confirm.judge(arc_step(), arc_results(begin=begin), 0, VDD, 1e-9).confirmed is confirmed


@pytest.mark.parametrize("end, confirmed", [(VDD - BAND, True), (VDD - BAND - 1e-3, False)])
def test_arc_end_band_edge_asks_for_a_longer_run(end, confirmed):
    verdict = confirm.judge(arc_step(), arc_results(end=end), 0, VDD, 1e-9)
    assert verdict.confirmed is confirmed and verdict.again is not confirmed


def test_arc_without_crossing_is_a_finding():
    verdict = confirm.judge(arc_step(), arc_results(end=0.0, delay=None), 0, VDD, 1e-9)
    assert not verdict.confirmed and not verdict.again and "never crosses up" in verdict.finding


def test_arc_from_the_wrong_rail_is_a_finding():
    verdict = confirm.judge(arc_step(), arc_results(begin=VDD, end=0.0), 0, VDD, 1e-9)
    assert "at 1.800 V at the edge, expected 0.00 V" in verdict.finding


def test_floating_start_is_judged_at_the_weak_level():
    assert confirm.judge(arc_step("Z", 0, weak=1), arc_results(begin=VDD, end=0.0), 0, VDD, 1e-9).confirmed
    assert not confirm.judge(arc_step("Z", 0, weak=0), arc_results(begin=VDD, end=0.0), 0, VDD, 1e-9).confirmed


@pytest.mark.parametrize("low, high, worst", [
    (VDD - BAND - 0.01, VDD, f"{VDD - BAND - 0.01:.3f}"),
    (VDD, VDD + BAND + 0.02, f"{VDD + BAND + 0.02:.3f}"),
    (VDD - BAND - 0.01, VDD + BAND + 0.02, f"{VDD + BAND + 0.02:.3f}"),
    (VDD - BAND - 0.02, VDD + BAND + 0.01, f"{VDD - BAND - 0.02:.3f}"),
])
def test_non_arc_names_the_worst_excursion(low, high, worst):
    verdict = confirm.judge(still_step(), still_results(low=low, high=high), 0, VDD, 1e-9)
    assert not verdict.confirmed and f"reaches {worst} V" in verdict.finding


@pytest.mark.parametrize("low, confirmed", [(VDD - BAND, True), (VDD - BAND - 1e-3, False)])
def test_non_arc_band_edge(low, confirmed):
    assert confirm.judge(still_step(), still_results(low=low), 0, VDD, 1e-9).confirmed is confirmed


def test_non_arc_crossing_is_a_toggle_not_discovered():
    verdict = confirm.judge(still_step(), still_results(low=0.0, end=0.0, cross=1.25e-9), 0, VDD, 1e-9)
    assert "0.2500 ns after the edge, a toggle not discovered" in verdict.finding


def test_conflict_is_a_finding_even_where_the_output_holds():
    step = dataclasses.replace(still_step(), conflict="arc A->X claims a toggle here")
    verdict = confirm.judge(step, still_results(), 0, VDD, 1e-9)
    assert not verdict.confirmed and verdict.finding == "arc A->X claims a toggle here; X holds"


def test_floating_output_glitch_is_not_judged_but_its_levels_are():
    step = confirm.Step("non-arc", "Z", "A", "rise", (("TE", 0),), "Z", "Z", ((("A", 0),), (("A", 1),)), 0)
    assert confirm.judge(step, still_results(0.0, -0.3, 0.3, 0.0), 0, VDD, 1e-9).confirmed
    assert not confirm.judge(step, still_results(0.0, -0.3, 0.3, BAND + 1e-3), 0, VDD, 1e-9).confirmed
    assert not confirm.judge(step, still_results(0.0, -0.3, 1.0, 0.0, cross=1.1e-9), 0, VDD, 1e-9).confirmed


def test_slow_arc_without_crossing_is_run_again():
    verdict = confirm.judge(arc_step(), arc_results(end=0.5, delay=None), 0, VDD, 1e-9)
    assert not verdict.confirmed and verdict.again


@pytest.mark.parametrize("results", [
    {"vmin_0": 0.0, "vmax_0": 0.0, "vend_0": 0.0, "cross_0": None},
    {"vbegin_0": "garbled", "vmin_0": 0.0, "vmax_0": 0.0, "vend_0": 0.0, "cross_0": None},
    {"vbegin_0": None, "vmin_0": 0.0, "vmax_0": 0.0, "vend_0": 0.0, "cross_0": None},
])
def test_missing_or_garbled_level_fails(results):
    with pytest.raises(FanloadError, match="has no vbegin"):
        confirm.judge(still_step(0), results, 0, VDD, 1e-9)


def test_floating_level_without_source_fails():
    with pytest.raises(FanloadError, match="weak source"):
        confirm.volts("Z", None, VDD)


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

def offline_job(name):
    cell = netlist.read_cell(name)
    corner = kit.Corner(CORNER, "tt", VDD, 25.0)
    conds = ch.Conditions(VDD, 0.5, 0.5, 0.2, 0.8, 1.0)
    point = confirm.Point(0.1224745, 0.009, "test")
    return confirm.Job(cell, discover(cell, VOLTAGES, KIT_ION), corner, conds, KIT_ION, point)


@pytest.fixture
def fixed_versions(monkeypatch):
    monkeypatch.setattr(kit, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(kit, "revision", lambda: "kit")


def test_deck_names_each_measurement_once_and_lists_the_missing(fixed_versions):
    job = offline_job("lpflow_inputisolatch_1")
    steps = confirm.plan(job.view)
    run = confirm.confirm_run(job, steps)
    names = re.findall(r"^meas tran (\S+)", run.deck, re.M)
    assert len(names) == len(set(names)) == 5 * len(steps)
    missing = re.findall(r"^\* expected missing: (.*)$", run.deck, re.M)
    assert missing == [" ".join(confirm.expected_missing(step, i)) or "none" for i, step in enumerate(steps)]
    assert missing[0] == "cross_0" and "none" in missing
    assert set(run.may_miss) == {f"{'delay' if s.kind == 'arc' else 'cross'}_{i}" for i, s in enumerate(steps)}


def test_unsettled_arc_is_run_again_longer(fixed_versions, monkeypatch):
    job = offline_job("lpflow_inputiso1p_1")
    decks = []

    def fake_run(runs, jobs=None, phase=None):
        found = []
        for run in runs:
            decks.append(run)
            count = len(re.findall(r"^\* run \d+:", run.deck, re.M))
            late = VDD - BAND - 0.1 if run.name.endswith("_0") else VDD
            results = {}
            for i in range(count):
                results.update({f"vbegin_{i}": 0.0, f"vmin_{i}": 0.0, f"vmax_{i}": VDD, f"vend_{i}": late,
                                f"delay_{i}": 1e-10, f"cross_{i}": None})
            found.append(results)
        return found

    monkeypatch.setattr(ngspice, "run", fake_run)
    steps = [step for step in confirm.plan(job.view) if step.kind == "arc" and step.end == 1][:1]
    monkeypatch.setattr(confirm, "plan", lambda view: steps)
    outcome = confirm.confirm([job])[0]
    assert [run.name.rsplit("_", 1)[1] for run in decks] == ["0", "1"]
    assert outcome.verdicts[0].confirmed


def test_timing_uses_the_weak_source_for_a_floating_output(fixed_versions):
    job = offline_job("einvp_1")
    steps = confirm.plan(job.view)
    enable = next(step for step in steps if step.arc.startswith("TE->Z three_state_enable"))
    driven = next(step for step in steps if step.arc.startswith("A->Z"))
    slow, fast = confirm.timing(job, enable, 0), confirm.timing(job, driven, 0)
    assert slow.tp > 5 * fast.tp
    assert confirm.timing(job, driven, 1).tp == pytest.approx(2 * fast.tp)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def test_transition_without_load_exits_2(capsys):
    assert cli.main(["confirm", "lpflow_inputiso1p_1", "--transition", "0.1"]) == 2
    assert "together" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["0", "-0.1"])
def test_point_must_be_positive(value, capsys):
    assert cli.main(["confirm", "lpflow_inputiso1p_1", "--transition", value, "--load", "10"]) == 2
    assert "positive" in capsys.readouterr().err


@pytest.mark.parametrize("transition, load", [("0.1", "5"), ("100p", "5f"), ("0.1n", "0.005p")])
def test_point_is_ns_and_fF_or_spice_numbers(transition, load):
    arguments = cli.parser().parse_args(["confirm", "--transition", transition, "--load", load])
    point = cli.given_point(arguments)
    assert (point.transition, point.load) == (pytest.approx(0.1), pytest.approx(0.005))


@pytest.mark.parametrize("transition, load, message", [("0.1", "5q", "--load: '5q' has the unknown suffix 'q'"),
                                                       ("30ps", "5", "--transition: '30ps' has the unknown suffix"),
                                                       ("0.1", "five", "--load: 'five' is not a number")])
def test_garbled_point_exits_2(transition, load, message, capsys):
    assert cli.main(["confirm", "lpflow_inputiso1p_1", "--transition", transition, "--load", load]) == 2
    assert message in capsys.readouterr().err


# ------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------

def kit_job(name):
    corner = kit.corner(CORNER)
    cell = netlist.read_cell(name)
    on_current = switch.on_current_per_square(corner)
    view = discover(cell, set(liberty.voltage_map(CORNER)), on_current)
    conds = ch.conditions(liberty.header(CORNER), corner.vdd)
    return confirm.Job(cell, view, corner, conds, on_current, confirm.middle_point(CORNER, view))


@pytest.mark.ngspice
def test_removed_arc_and_flipped_sense_are_findings():
    job = kit_job("lpflow_inputiso1p_1")
    removed = dataclasses.replace(job, view=without_arc(job.view, "SLEEP"))
    sense = dataclasses.replace(job, view=flipped(job.view, "A"))
    plain, gone, wrong = confirm.confirm([job, removed, sense])

    assert confirm.cell_findings(plain) == []
    found = confirm.cell_findings(gone)
    assert len(found) == 2 and all("SLEEP" in text and "a toggle not discovered" in text for text in found)
    found = confirm.cell_findings(wrong)
    assert len(found) == 2 and all("A rise" in text or "A fall" in text for text in found)
    assert any("expected 1.80 V" in text for text in found)


@pytest.mark.ngspice
def test_findings_exit_1(monkeypatch, capsys):
    from fanload import discover as discovery

    found = discovery.discover
    monkeypatch.setattr(discovery, "discover", lambda *args: flipped(found(*args), "A"))
    assert cli.main(["confirm", "lpflow_inputiso1p_1"]) == 1
    assert "finding: sky130_fd_sc_hd__lpflow_inputiso1p_1: arc run X, A rise under SLEEP=0" in capsys.readouterr().out


@pytest.mark.ngspice
def test_garbled_deck_fails():
    job = kit_job("lpflow_inputiso1p_1")
    run = confirm.confirm_run(job, confirm.plan(job.view))
    garbled = run.deck.replace("meas tran vend_3 find", "meas tran vend_3 fnd", 1)
    assert garbled != run.deck
    with pytest.raises(FanloadError):
        ngspice.run([dataclasses.replace(run, deck=garbled)], jobs=1)
    broken = run.deck.replace(f"Xdut {' '.join(job.cell.ports)}", "Xdut A", 1)
    with pytest.raises(FanloadError):
        ngspice.run([dataclasses.replace(run, deck=broken)], jobs=1)


@pytest.mark.ngspice
def test_arc_delay_matches_the_characterisation_deck():
    job = kit_job("lpflow_inputiso1p_1")
    outcome = confirm.confirm([job])[0]
    verdict = next(v for v in outcome.verdicts if v.step.kind == "arc" and v.step.pin == "A"
                   and v.step.edge == "fall")

    arc = next(arc for arc in job.view.arcs if arc.related_pin == "A")
    edge = ch.arc_edges(arc, "fall")[0]
    point = ch.Point(job.point.transition, job.point.load)
    results = ngspice.run([ch.arc_run(job, edge, [point])], jobs=1)[0]
    assert verdict.delay == pytest.approx(results["delay_0"] * 1e9, abs=0.5e-3)


@pytest.mark.ngspice
def test_disable_crossing_against_the_source_time_constant():
    # Released by the driver, the output charges through the source alone: t = R (C_load + C_out) ln 2,
    # with the cell's own output capacitance taken between 0 and 5 fF.
    job = kit_job("einvp_1")
    outcome = confirm.confirm([job])[0]
    disable = [v for v in outcome.verdicts if "three_state_disable" in v.step.arc]
    assert len(disable) == 2 and all(v.confirmed for v in disable)
    for verdict in disable:
        low = confirm.WEAK_PULL * job.point.load * 1e-12 * math.log(2) * 1e9
        high = confirm.WEAK_PULL * (job.point.load + 0.005) * 1e-12 * math.log(2) * 1e9
        assert low < verdict.delay < high


@pytest.mark.ngspice
def test_three_state_cases_confirm(capsys):
    arguments = ["confirm", "tbuf_high", "float_once", "--netlist", str(CASES / "three_state.spice"),
                 "--transition", "0.1", "--load", "5"]
    assert cli.main(arguments) == 0
    out = capsys.readouterr().out
    assert "float_once" in out and len(re.findall(r"^\d+ +hold ", out, re.M)) == 16


@pytest.mark.ngspice
def test_cell_outside_the_shipped_file_needs_a_point(capsys):
    assert cli.main(["confirm", "tbuf_high", "--netlist", str(CASES / "three_state.spice")]) == 2
    assert "--transition" in capsys.readouterr().err


# ------------------------------------------------------------------------
# Constraint runs of the latch
# ------------------------------------------------------------------------

def test_constraint_runs_are_at_the_first_and_middle_of_the_kit_indices():
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    corner = kit.corner(CORNER)
    job = ch.Job(netlist.read_cell(latch), kit_view(latch), corner,
                 ch.conditions(liberty.header(CORNER), corner.vdd), KIT_ION)
    chosen = confirm.chosen_searches(job, liberty.grid(CORNER, latch))
    kinds = [("hold_falling", "fall"), ("hold_falling", "rise"), ("min_pulse_width", "fall"),
             ("min_pulse_width", "rise"), ("setup_falling", "fall"), ("setup_falling", "rise")]
    assert sorted((s.arc.timing_type, s.edge) for s in chosen) == sorted(kinds + kinds)
    assert {(s.related, s.constrained) for s in chosen} == {(0.01, 0.01), (0.5, 0.5), (0.01, None), (0.5, None)}


@pytest.mark.parametrize("stored, confirmed, text", [
    ((True, False), True, ""),
    ((False, False), False, "fails 10 ps outside"),
    ((True, True), False, "passes 20 ps inside"),
    ((False, True), False, "fails 10 ps outside and passes 20 ps inside"),
])
def test_constraint_pair_is_confirmed_only_outside_passing_and_inside_failing(stored, confirmed, text):
    run = constraint_figures()
    check = confirm.ConstraintCheck(None, run, run, stored, ("", ""))
    assert check.confirmed is confirmed and check.finding == text


def constraint_figures():
    from fanload.constraint import Figures

    return Figures(0.0, 1e-10, 1.5e-10, VDD, VDD, 0.0, True)


def test_constraint_run_described_against_each_condition():
    from fanload import constraint
    from fanload.constraint import Figures

    far = Figures(0.0, 100e-12, 150e-12, VDD, VDD, 0.0, True)
    assert constraint.describe("setup", Figures(0.0, 112e-12, 153e-12, VDD, VDD, 0.0, False), far, VDD, VDD) == \
        "stored, delay +12.0 %, arrival +2.0 %"
    assert constraint.describe("setup", Figures(0.0, None, None, 0.0, 0.0, 0.0, False), far, VDD, VDD) == \
        "not stored, no delay, no arrival"
    assert constraint.describe("hold", Figures(0.0, None, None, 0.0, 0.63, 0.0, False), far, 0.0, VDD) == \
        "stored, Q moved 35 % of the swing"
