# ------------------------------------------------------------------------
# test_constraint.py  Setup, hold and pulse width of the latch
# ------------------------------------------------------------------------

import dataclasses

import pytest

from fanload import characterize as ch
from fanload import constraint, kit, liberty, library, netlist, ngspice
from fanload.characterize import Point
from fanload.constraint import Figures, Search
from fanload.model import FanloadError
from switch_inputs import KIT_ION, kit_view

CORNER = "tt_025C_1v80"
LATCH  = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
VDD    = 1.8


# ------------------------------------------------------------------------
# A latch job with no ngspice run
# ------------------------------------------------------------------------

def latch_job():
    corner = kit.corner(CORNER)
    conds = ch.conditions(liberty.header(CORNER), corner.vdd)
    return ch.Job(netlist.read_cell(LATCH), kit_view(LATCH), corner, conds, KIT_ION)


def arc_of(job, timing_type):
    return next(arc for arc in job.view.arcs if arc.timing_type == timing_type)


def figures(offset, delay=100e-12, late=VDD, top=VDD, bottom=0.0, passed=True, arrive=150e-12):
    return Figures(offset, delay, arrive, late, top, bottom, passed)


FAR = figures(0.0)


# ------------------------------------------------------------------------
# Searches and run plans
# ------------------------------------------------------------------------

def test_every_point_of_the_kit_constraint_indices_is_searched():
    job = latch_job()
    found = constraint.searches(job, liberty.grid(CORNER, LATCH))
    kinds = [item.kind for item in found]
    assert (kinds.count("setup"), kinds.count("hold"), kinds.count("pulse")) == (18, 18, 6)
    assert {item.related for item in found} == {0.01, 0.5, 1.5}


def test_missing_constraint_index_fails():
    job = latch_job()
    grid = liberty.grid(CORNER, LATCH)
    grid.constraint.pop(("D", "SLEEP_B", "hold_falling"))
    with pytest.raises(FanloadError, match="no hold_falling table of D"):
        constraint.searches(job, grid)


def test_pulse_index_of_two_axes_fails():
    job = latch_job()
    grid = liberty.grid(CORNER, LATCH)
    key = ("SLEEP_B", "SLEEP_B", "min_pulse_width")
    grid.constraint[key] = liberty.Axes((0.01, 0.5), (0.01, 0.5))
    with pytest.raises(FanloadError, match="has two axes"):
        constraint.searches(job, grid)


def test_setup_moves_data_before_the_closing_edge_and_hold_after():
    job = latch_job()
    setup = constraint.plan(job, Search(arc_of(job, "setup_falling"), "rise", 0.5, 0.01), 0.0005)
    hold = constraint.plan(job, Search(arc_of(job, "hold_falling"), "rise", 0.5, 0.01), 0.0005)
    assert "-offset" in setup.fields["stimulus"] and "+offset" in hold.fields["stimulus"]
    assert setup.stored == VDD and hold.stored == 0.0
    assert setup.low < 0 < setup.high and hold.low == setup.low
    assert setup.resolution <= constraint.RESOLUTION
    assert "delay le 1.1 * reference" in setup.fields["measure"] and "arrive le 1.1 * arrival" in setup.fields["measure"]
    assert "val=1.44 rise=LAST" in setup.fields["measure"]
    assert "abs(top - 0) le 0.36" in hold.fields["measure"]


def test_pulse_starts_from_the_opposite_stored_value():
    job = latch_job()
    rising = constraint.plan(job, Search(arc_of(job, "min_pulse_width"), "rise", 0.5, None), 0.0005)
    falling = constraint.plan(job, Search(arc_of(job, "min_pulse_width"), "fall", 0.5, None), 0.0005)

    # IQ is the complement of the stored net, so storing 0 holds the net at VDD
    assert ".nodeset v(xdut.a_476_47#)=1.8" in rising.fields["sources"]
    assert "VD        D        0 1.8" in rising.fields["sources"] + "\n" + rising.fields["stimulus"]
    assert ".nodeset v(xdut.a_476_47#)=0" in falling.fields["sources"]
    assert rising.stored == VDD and falling.stored == 0.0 and rising.low == 0.0


def test_bracket_wider_than_the_steps_can_narrow_fails():
    job = latch_job()
    with pytest.raises(FanloadError, match="wider than 15 steps"):
        constraint.plan(job, Search(arc_of(job, "setup_falling"), "rise", 12.0, 12.0), 0.0005)


def test_constraint_load_is_the_least_delay_load():
    job = latch_job()
    assert constraint.constraint_load(job.view, liberty.grid(CORNER, LATCH)) == 0.0005


# ------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------

@pytest.mark.parametrize("delay, passed", [(109.9e-12, True), (110.1e-12, False), (109.99e-12, True),
                                           (110.01e-12, False), (None, False)])
def test_setup_delay_may_grow_by_ten_percent(delay, passed):
    assert constraint.passes("setup", figures(0.0, delay=delay), FAR, VDD, VDD) is passed


@pytest.mark.parametrize("arrive, passed", [(164.85e-12, True), (165.15e-12, False), (None, False)])
def test_arrival_at_the_far_threshold_may_grow_by_ten_percent(arrive, passed):
    # Q crossing its middle on time but stalling short of its rail fails on the arrival alone
    assert constraint.passes("setup", figures(0.0, arrive=arrive), FAR, VDD, VDD) is passed
    assert constraint.passes("pulse", figures(0.0, arrive=arrive), FAR, VDD, VDD) is passed


@pytest.mark.parametrize("late, passed", [(VDD * 0.9001, True), (VDD * 0.8999, False)])
def test_stored_value_within_ten_percent_of_its_rail(late, passed):
    assert constraint.passes("setup", figures(0.0, late=late), FAR, VDD, VDD) is passed
    assert constraint.passes("pulse", figures(0.0, late=late), FAR, VDD, VDD) is passed


@pytest.mark.parametrize("top, bottom, passed", [
    (VDD * 0.19, 0.0, True), (VDD * 0.21, 0.0, False), (VDD * 0.1999, 0.0, True), (VDD * 0.2001, 0.0, False),
    (0.0, -VDD * 0.2001, False)])
def test_hold_keeps_the_output_within_twenty_percent_of_its_rail(top, bottom, passed):
    run = figures(0.0, delay=None, late=0.0, top=top, bottom=bottom)
    assert constraint.passes("hold", run, None, 0.0, VDD) is passed


def test_hold_ignores_the_delay():
    run = figures(0.0, delay=500e-12, arrive=None, late=0.0, top=0.01, bottom=0.0)
    assert constraint.passes("hold", run, FAR, 0.0, VDD)


# ------------------------------------------------------------------------
# Bisection as the deck takes it
# ------------------------------------------------------------------------

def bracket(low=-1e-9, high=1e-9):
    return constraint.Plan(low, high, 5e-9, 5.1e-9, 1e-12, VDD, {})


def deck_runs(boundary, plan):
    """Runs as the bisection deck prints them for a latch that passes at and above the boundary."""
    runs = [figures(plan.high), figures(plan.low, delay=None, arrive=None, late=0.0, passed=False)]
    low, high = plan.low, plan.high
    for _ in range(constraint.STEPS):
        middle = (low + high) / 2
        good = middle >= boundary
        runs.append(figures(middle) if good else figures(middle, delay=None, arrive=None, late=0.0, passed=False))
        low, high = (low, middle) if good else (middle, high)
    return runs


def setup_search():
    return Search(arc_of(latch_job(), "setup_falling"), "rise", 0.5, 0.5)


def test_bisection_ends_within_its_resolution():
    plan = bracket()
    found = constraint.bisected(setup_search(), plan, deck_runs(123.4e-12, plan), VDD, "case")
    assert found.low < 123.4e-12 <= found.value
    assert found.value - found.low == pytest.approx(2e-9 / 2 ** constraint.STEPS)
    assert found.resolution <= constraint.RESOLUTION and found.reference.delay == 100e-12


@pytest.mark.parametrize("ends, text", [((True, True), "both pass"), ((False, False), "both fail"),
                                        ((False, True), "wrong way round")])
def test_bracket_whose_ends_agree_fails(ends, text):
    plan = bracket()
    runs = deck_runs(0.0, plan)
    for number, good in enumerate(ends):
        runs[number] = figures(runs[number].offset) if good else \
            figures(runs[number].offset, delay=None, arrive=None, late=0.0, passed=False)
    with pytest.raises(FanloadError, match=text):
        constraint.bisected(setup_search(), plan, runs, VDD, "case")


def test_run_away_from_the_midpoint_fails():
    plan = bracket()
    runs = deck_runs(0.0, plan)
    runs[5] = dataclasses.replace(runs[5], offset=runs[5].offset + 1e-12)
    with pytest.raises(FanloadError, match="not the midpoint"):
        constraint.bisected(setup_search(), plan, runs, VDD, "case")


def test_deck_verdict_against_fanload_fails():
    plan = bracket()
    runs = deck_runs(0.0, plan)
    runs[4] = dataclasses.replace(runs[4], passed=not runs[4].passed)
    with pytest.raises(FanloadError, match="deck says otherwise"):
        constraint.bisected(setup_search(), plan, runs, VDD, "case")


def test_deck_verdict_right_at_a_limit_is_taken():
    plan = bracket()
    runs = deck_runs(0.0, plan)
    runs[4] = dataclasses.replace(runs[4], delay=110.0000001e-12, late=VDD, passed=False)
    constraint.bisected(setup_search(), plan, runs, VDD, "case")


def test_wrong_run_count_fails():
    plan = bracket()
    with pytest.raises(FanloadError, match="expected 17"):
        constraint.bisected(setup_search(), plan, deck_runs(0.0, plan)[:-1], VDD, "case")


# ------------------------------------------------------------------------
# Bisection inside a predicted bracket
# ------------------------------------------------------------------------

def failing(offset):
    return figures(offset, delay=None, arrive=None, late=0.0, passed=False)


def narrow_runs(boundary, plan, narrow):
    """Runs as the bracketed deck prints them: the far run, the two ends, and the steps where the ends hold the
    boundary."""
    verdict = lambda offset: figures(offset) if offset >= boundary else failing(offset)
    runs = [figures(plan.high), verdict(narrow.high), verdict(narrow.low)]
    if not (runs[1].passed and not runs[2].passed):
        return runs
    low, high = narrow.low, narrow.high
    for _ in range(narrow.steps):
        middle = (low + high) / 2
        runs.append(verdict(middle))
        low, high = (low, middle) if middle >= boundary else (middle, high)
    return runs


def as_printed(runs):
    results = {}
    for number, item in enumerate(runs):
        results.update({f"offset_{number}": item.offset, f"delay_{number}": item.delay or constraint.NEVER,
                        f"arrive_{number}": item.arrive or constraint.NEVER, f"late_{number}": item.late,
                        f"top_{number}": item.top, f"bottom_{number}": item.bottom,
                        f"pass_{number}": 1.0 if item.passed else 0.0})
    return results


@pytest.mark.parametrize("low, high, steps", [(96e-12, 100e-12, 5), (96e-12, 96.2e-12, 1), (0.0, 58e-12, 9)])
def test_narrow_bracket_takes_the_steps_to_its_last_width(low, high, steps):
    narrow = constraint.narrow_bracket(bracket(), low, high)
    assert narrow.steps == steps and narrow.runs == 3 + steps
    assert (narrow.high - narrow.low) / 2 ** narrow.steps <= constraint.NARROW_LAST
    assert (narrow.high - narrow.low) / 2 ** (narrow.steps - 1) > constraint.NARROW_LAST or steps == 1


def test_narrow_bracket_is_clipped_to_the_full_one():
    narrow = constraint.narrow_bracket(bracket(), 0.99e-9, 1.2e-9)
    assert (narrow.low, narrow.high) == (0.99e-9, 1e-9)
    assert constraint.narrow_bracket(bracket(), 1.1e-9, 1.2e-9) is None


@pytest.mark.parametrize("boundary", [97.3e-12, 96.01e-12, 99.99e-12])
def test_narrowed_ends_within_its_last_width(boundary):
    plan = bracket()
    narrow = constraint.narrow_bracket(plan, 96e-12, 100e-12)
    found = constraint.narrowed(setup_search(), plan, narrow, as_printed(narrow_runs(boundary, plan, narrow)), VDD,
                                "case")
    assert found.low < boundary <= found.value and found.resolution <= constraint.NARROW_LAST
    assert found.reference.offset == plan.high


@pytest.mark.parametrize("boundary", [95.99e-12, 100.01e-12])
def test_value_outside_the_bracket_gives_none(boundary):
    # just below the low end both ends pass, just above the high end both fail
    plan = bracket()
    narrow = constraint.narrow_bracket(plan, 96e-12, 100e-12)
    runs = narrow_runs(boundary, plan, narrow)
    assert len(runs) == 3
    assert constraint.narrowed(setup_search(), plan, narrow, as_printed(runs), VDD, "case") is None


def test_far_run_that_fails_stops_the_search():
    plan = bracket()
    narrow = constraint.narrow_bracket(plan, 96e-12, 100e-12)
    runs = narrow_runs(97e-12, plan, narrow)
    runs[0] = failing(plan.high)
    with pytest.raises(FanloadError, match="far run .* fails"):
        constraint.narrowed(setup_search(), plan, narrow, as_printed(runs), VDD, "case")


def test_narrowed_deck_short_of_its_steps_fails():
    plan = bracket()
    narrow = constraint.narrow_bracket(plan, 96e-12, 100e-12)
    with pytest.raises(FanloadError, match="printed no"):
        constraint.narrowed(setup_search(), plan, narrow, as_printed(narrow_runs(97e-12, plan, narrow)[:-1]), VDD,
                            "case")


def test_narrowed_run_away_from_the_midpoint_fails():
    plan = bracket()
    narrow = constraint.narrow_bracket(plan, 96e-12, 100e-12)
    runs = narrow_runs(97e-12, plan, narrow)
    runs[4] = dataclasses.replace(runs[4], offset=runs[4].offset + 0.05e-12)
    with pytest.raises(FanloadError, match="not the midpoint"):
        constraint.narrowed(setup_search(), plan, narrow, as_printed(runs), VDD, "case")


def test_narrow_deck_keeps_the_far_run_and_stops_on_a_bracket_that_misses():
    job = latch_job()
    run, plan, narrow = constraint.narrow_run(job, setup_search(), 0.0005, -60e-12, -52e-12)
    assert f"let offset = {plan.high:.6e}" in run.deck and "let low = -6.000000e-11" in run.deck
    assert "break" in run.deck and run.expects[-1] == f"pass_{narrow.runs - 1}"
    assert set(run.may_miss) == {f"{figure}_{number}" for number in range(3, narrow.runs)
                                 for figure in constraint.FIGURES}


class PrintedDecks:
    """Stands in for ngspice: each deck prints the runs of a latch whose constraint is the boundary."""

    def __init__(self, boundary):
        self.boundary, self.decks = boundary, []

    def __call__(self, runs, jobs=None, phase=None):
        results = []
        for run in runs:
            self.decks.append(run.name)
            plan = bracket()
            if run.name.endswith("_narrow"):
                low, high = (float(line.split("=")[1]) for line in run.deck.splitlines()
                             if line.startswith(("let low", "let high")))
                narrow = constraint.Narrow(low, high, len(run.expects) // len(constraint.FIGURES) - 3)
                results.append(as_printed(narrow_runs(self.boundary, plan, narrow)))
            else:
                results.append(as_printed(deck_runs(self.boundary, plan)))
        return results


@pytest.mark.parametrize("boundary, decks", [(-57e-12, ["narrow"]), (-40e-12, ["narrow", "full"])])
def test_bracket_that_misses_is_bisected_again_in_full(monkeypatch, boundary, decks):
    job = latch_job()
    item = next(t for t in constraint.table_sets(job, liberty.grid(CORNER, LATCH))
                if t.arc.timing_type == "setup_falling" and t.table == "rise_constraint")
    real = constraint.plan
    monkeypatch.setattr(constraint, "plan", lambda job, search, load: dataclasses.replace(
        real(job, search, load), low=-1e-9, high=1e-9, stored=VDD))
    fake = PrintedDecks(boundary)
    monkeypatch.setattr(constraint.ngspice, "run", fake)
    search = item.searches([Point(0.5, 0.5)])[0]
    bisections = constraint.Bisections()
    bisections.measure([(item, search)], brackets={(LATCH, search.key): (-0.060, -0.052)})
    assert ["full" if not name.endswith("_narrow") else "narrow" for name in fake.decks] == decks
    found = bisections.known[(LATCH, search.key)]
    assert found.low < boundary <= found.value
    assert bisections.counts == {"full": len(decks) - 1, "narrow": 1, "again": len(decks) - 1}


# ------------------------------------------------------------------------
# Deck output
# ------------------------------------------------------------------------

def printed(runs=2, **changes):
    results = {}
    for run in range(runs):
        results.update({f"offset_{run}": 1e-10 * run, f"delay_{run}": 1e-10, f"arrive_{run}": 1.5e-10, f"late_{run}": 1.8,
                        f"top_{run}": 1.8, f"bottom_{run}": 0.0, f"pass_{run}": 1.0})
    results.update(changes)
    return results


def test_deck_output_is_read():
    runs = constraint.read_runs(printed(delay_1=constraint.NEVER), 2, "case")
    assert runs[0].delay == 1e-10 and runs[1].delay is None and runs[1].passed


@pytest.mark.parametrize("changes, text", [
    ({"late_1": None}, "printed no late"),
    ({"top_0": constraint.NEVER}, "found no top figure"),
    ({"pass_0": 0.5}, "not 0 or 1"),
])
def test_missing_or_garbled_deck_output_fails(changes, text):
    with pytest.raises(FanloadError, match=text):
        constraint.read_runs(printed(**changes), 2, "case")


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

def found_at(search, value_ps):
    return constraint.Found(search, value_ps * 1e-12, value_ps * 1e-12 - 1e-13, 1e-13, None, [])


def found_by_key(searches, value_ps):
    """Found values as the bisections keep them, each from value_ps(search)."""
    return {(LATCH, s.key): found_at(s, value_ps(s)) for s in searches}


@pytest.mark.parametrize("rise, fall", [(120.0, 160.0), (160.0, 120.0)])
def test_pulse_width_is_the_wider_stored_level_in_either_order(rise, fall):
    job = latch_job()
    grid = liberty.grid(CORNER, LATCH)
    steps = {0.01: 0.0, 0.5: 10.0, 1.5: 20.0}
    found = found_by_key(constraint.searches(job, grid), lambda s: (rise if s.edge == "rise" else fall)
                         + steps[s.related] if s.kind == "pulse" else 50.0)
    tables = constraint.tables(constraint.table_sets(job, grid), found)
    pulse = next(t for t in tables if t.arc.timing_type == "min_pulse_width")
    assert pulse.rise_constraint.values == [[0.16, 0.17, 0.18]] and pulse.fall_constraint is None


def test_setup_table_takes_each_point_from_its_own_search():
    job = latch_job()
    grid = liberty.grid(CORNER, LATCH)
    found = found_by_key(constraint.searches(job, grid),
                         lambda s: 100 * s.related + 10 * (s.constrained or 0) + (1 if s.edge == "rise" else 2))
    tables = constraint.tables(constraint.table_sets(job, grid), found)
    setup = next(t for t in tables if t.arc.timing_type == "setup_falling")
    assert setup.rise_constraint.values[2][1] == pytest.approx(0.156)
    assert setup.fall_constraint.values[0][2] == pytest.approx(0.018)


def test_table_on_refined_indices_takes_the_added_points():
    job = latch_job()
    grid = liberty.grid(CORNER, LATCH)
    item = next(t for t in constraint.table_sets(job, grid) if t.arc.timing_type == "hold_falling")
    item.index_1 = [0.01, 0.255, 0.5, 1.5]
    found = found_by_key(item.searches(item.grid_points()), lambda s: 100 * s.related + 10 * s.constrained)
    table = constraint.table(item, found)
    assert (table.index_1, table.index_2) == ([0.01, 0.255, 0.5, 1.5], [0.01, 0.5, 1.5])
    assert table.values[1] == pytest.approx([0.0256, 0.0305, 0.0405])


def test_missing_table_point_fails():
    job = latch_job()
    grid = liberty.grid(CORNER, LATCH)
    found = found_by_key(constraint.searches(job, grid)[1:], lambda s: 50.0)
    with pytest.raises(FanloadError, match="no setup_falling D rise against SLEEP_B at 0.01 ns by 0.01 ns"):
        constraint.tables(constraint.table_sets(job, grid), found)


def test_table_given_twice_fails():
    job = latch_job()
    grid = liberty.grid(CORNER, LATCH)
    sets = constraint.table_sets(job, grid)
    found = found_by_key(constraint.searches(job, grid), lambda s: 50.0)
    with pytest.raises(FanloadError, match="given twice"):
        constraint.tables(sets + sets[:1], found)


# ------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------

@pytest.mark.parametrize("offsets, verdicts, first", [
    ([1, 2, 3, 4], [False, False, True, True], 3),
    ([4, 3, 2, 1], [True, True, False, False], 3),
    ([1, 2, 3, 4], [False, True, False, True], None),
    ([1, 2, 3, 4], [True, True, True, True], None),
    ([1, 2, 3, 4], [False, False, False, False], None),
])
def test_first_passing_offset_needs_one_clean_turn(offsets, verdicts, first):
    assert constraint.first_passing(offsets, verdicts) == first


def test_first_passing_of_garbled_input_fails():
    with pytest.raises(FanloadError):
        constraint.first_passing([1, 2], [True])
    with pytest.raises(FanloadError):
        constraint.first_passing([], [])


@pytest.mark.parametrize("first_ps, ok", [(100.0, True), (100.09, True), (100.11, False), (99.91, True),
                                          (99.89, False)])
def test_sweep_agrees_within_the_bisection_resolution(first_ps, ok):
    found = found_at(setup_search(), 100.0)
    sweep = constraint.Sweep(found, [], [], first_ps * 1e-12, 0.025e-12)
    assert sweep.ok is ok


@pytest.mark.parametrize("first_ps, ok", [(104.9, True), (105.1, False), (99.89, False)])
def test_coarse_sweep_agrees_within_its_spacing(first_ps, ok):
    found = found_at(setup_search(), 100.0)
    sweep = constraint.Sweep(found, [], [], first_ps * 1e-12, 5e-12)
    assert sweep.ok is ok


def test_sweep_without_a_clean_turn_does_not_agree():
    sweep = constraint.Sweep(found_at(setup_search(), 100.0), [], [], None, 0.025e-12)
    assert not sweep.ok and sweep.error is None


# ------------------------------------------------------------------------
# In ngspice
# ------------------------------------------------------------------------

SWEPT = [("setup_falling", "rise"), ("setup_falling", "fall"), ("hold_falling", "rise"),
         ("hold_falling", "fall"), ("min_pulse_width", "rise"), ("min_pulse_width", "fall")]


@pytest.mark.ngspice
def test_fine_sweep_turns_where_the_bisection_ends():
    job = latch_job()
    grid = liberty.grid(CORNER, LATCH)
    load = constraint.constraint_load(job.view, grid)
    chosen = [s for s in constraint.searches(job, grid)
              if (s.arc.timing_type, s.edge) in SWEPT and s.related == 0.5 and s.constrained in (None, 0.5)]
    assert len(chosen) == len(SWEPT)

    # and one point between the kit's index values, as refinement adds them
    chosen.append(Search(arc_of(job, "hold_falling"), "rise", 0.255, 1.0))
    prepared = [constraint.bisection_run(job, s, load) + (s,) for s in chosen]
    found = constraint.read(job, prepared, ngspice.run([run for run, _, _ in prepared], progress=False))

    # and a midpoint bisected inside the bracket that the table on the kit's indices predicts for it
    item = next(t for t in constraint.table_sets(job, grid)
                if (t.arc.timing_type, t.table) == ("hold_falling", "rise_constraint"))
    bisections = constraint.Bisections()
    bisections.measure([(item, s) for s in item.searches(item.grid_points())])
    pairs, brackets = library.midpoint_searches(item, constraint.table(item, bisections.known))
    pairs = [(t, s) for t, s in pairs if (s.related, s.constrained) == (1.0, 1.0)]
    bisections.measure(pairs, brackets=brackets)
    assert bisections.counts["narrow"] == 1 and bisections.counts["again"] == 0
    found.append(bisections.known[(LATCH, pairs[0][1].key)])

    # a fine sweep around each value and a coarse one over the whole bracket
    sweeps = [constraint.sweep_run(job, item, load) for item in found]
    sweeps += [constraint.coarse_run(job, item, load) for item in found]
    results = ngspice.run([run for run, _, _ in sweeps], progress=False)
    swept = [constraint.swept(item, plan, spacing, result, VDD, run.name)
             for item, (run, plan, spacing), result in zip(found + found, sweeps, results)]
    lines = [f"{s.found.search.label}: {s.found.value * 1e12:.2f} ps, first pass "
             f"{'none' if s.first_pass is None else f'{s.first_pass * 1e12:.2f} ps'} at {s.spacing * 1e12:.3f} ps"
             for s in swept]
    assert all(s.ok for s in swept), "\n".join(lines)
    assert all(len(s.verdicts) >= 41 for s in swept)
