# ------------------------------------------------------------------------
# test_library.py  Arcs left out, pending rows and the max-load column
# ------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from fanload import library
from fanload.characterize import ArcEdge, Point
from fanload.model import Arc, FanloadError

ARC = Arc("X", "A", "combinational", "positive_unate", "", [{}])
KEY = "fanload-arc:sky130_fd_sc_hd__nokit_cell/tt_025C_1v80/A->X"


def test_arc_key():
    assert library.arc_key("sky130_fd_sc_hd__nokit_cell", "tt_025C_1v80", ARC) == KEY


def test_unlisted_finds_missing_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# comment {KEY}\nfanload-plan:ring  not built\n")
    assert library.unlisted([KEY], pending) == [KEY]
    pending.write_text(f"{KEY}  unseen-point error +3.1 ps\n")
    assert library.unlisted([KEY], pending) == []


def test_unlisted_without_pending_list_fails(tmp_path):
    with pytest.raises(FanloadError, match="pending list not found"):
        library.unlisted([KEY], tmp_path / "pending")


def test_read_omitted_missing_file_fails(tmp_path):
    with pytest.raises(FanloadError, match="left out not found"):
        library.read_omitted(tmp_path / "cell.lib")


def test_read_omitted_takes_keys(tmp_path):
    (tmp_path / "cell.omitted").write_text(f"{KEY}  unseen-point error\n\n")
    assert library.read_omitted(tmp_path / "cell.lib") == [KEY]


class Recorder:
    def __init__(self):
        self.requests = []

    def measure(self, requests, phase=None):
        self.requests += requests


class FakeJob:
    class cell:
        name = "sky130_fd_sc_hd__nokit_cell"


def edge_set(loads):
    edge = ArcEdge(ARC.key, "X", "A", "rise", "rise", ())
    return library.EdgeSet(FakeJob(), ARC, "rise", [edge], [0.01, 1.5], list(loads))


def test_arc_is_left_out_where_an_output_edge_has_no_table():
    both, single = ARC, Arc("X", "B", "combinational", "positive_unate", "", [{}])
    job = SimpleNamespace(cell=FakeJob.cell, view=SimpleNamespace(arcs=[both, single]))
    sets = [library.EdgeSet(job, both, "rise", [], [], []), library.EdgeSet(job, both, "fall", [], [], []),
            library.EdgeSet(job, single, "fall", [], [], [])]
    rows = library.arcs_left_out([job], sets, {}, "tt_025C_1v80")
    assert rows == ["fanload-arc:sky130_fd_sc_hd__nokit_cell/tt_025C_1v80/B->X  an output edge has no side state "
                    "that toggles in ngspice"]
    rows = library.arcs_left_out([job], sets, {id(both): ["rise cell_rise +3.10 ps"]}, "tt_025C_1v80")
    assert rows[0] == f"{KEY}  unseen-point error rise cell_rise +3.10 ps"


def test_max_capacitance_past_last_load_becomes_a_simulated_column():
    beyond, inside = edge_set([0.001, 0.28]), edge_set([0.001, 0.28])
    inside.job = type("OtherJob", (), {"cell": type("c", (), {"name": "sky130_fd_sc_hd__nokit_other"})})()
    sim = Recorder()
    library.extend_to_max_capacitance(sim, [beyond, inside], {
        ("sky130_fd_sc_hd__nokit_cell", "X"): 0.2858, ("sky130_fd_sc_hd__nokit_other", "X"): 0.2})
    assert beyond.index_2 == [0.001, 0.28, 0.2858]
    assert inside.index_2 == [0.001, 0.28]
    assert [points for _, _, points in sim.requests] == [[Point(0.01, 0.2858), Point(1.5, 0.2858)]]


def test_least_crossing_in_both_orders():
    key = ("sky130_fd_sc_hd__nokit_cell", "X")
    assert library.least_crossing({key: [0.2, 0.15]}, {}) == {key: 0.15}
    assert library.least_crossing({key: [0.15, 0.2]}, {}) == {key: 0.15}


def test_edge_under_the_limit_past_the_least_crossing_is_allowed():
    key = ("sky130_fd_sc_hd__nokit_cell", "X")
    assert library.least_crossing({key: [0.15]}, {key: [(0.16, "deck")]}) == {key: 0.15}


def test_edge_under_the_limit_below_the_least_crossing_fails():
    key = ("sky130_fd_sc_hd__nokit_cell", "X")
    with pytest.raises(FanloadError, match="still under max_transition"):
        library.least_crossing({key: [0.15]}, {key: [(0.14, "deck")]})


def test_no_crossing_at_all_fails():
    key = ("sky130_fd_sc_hd__nokit_cell", "X")
    with pytest.raises(FanloadError, match="no arc edge reached"):
        library.least_crossing({}, {key: [(1.0, "deck")]})


class KnownResults:
    """Energies of a plane on the grid and on the midpoints, one midpoint off by a set amount."""

    def __init__(self, off_point, off_by):
        self.off_point, self.off_by = off_point, off_by

    def result(self, job, edge, point):
        from fanload.characterize import PointResult

        energy = 0.010 + 0.004 * point.transition + 0.02 * point.load
        if point == self.off_point:
            energy += self.off_by
        return PointResult(0.1, 0.05, energy, 0.0, 1.8)


@pytest.mark.parametrize("off_by, sign", [(0.0005, -1), (-0.0005, 1)])
def test_energy_at_midpoints_reports_the_worst_error_either_sign(off_by, sign):
    item = edge_set([0.001, 0.1])
    middle = Point(0.755, 0.0505)
    worst = library.energy_unseen(KnownResults(middle, off_by), item)
    error, pct, point = worst
    assert point == middle
    assert error == pytest.approx(sign * 0.0005)
    assert pct == pytest.approx(sign * 0.0005 / (0.010 + 0.004 * 0.755 + 0.02 * 0.0505 + off_by) * 100)


# ------------------------------------------------------------------------
# Constraint tables
# ------------------------------------------------------------------------

HOLD = Arc("D", "SLEEP_B", "hold_falling", "", "", [])
PULSE = Arc("SLEEP_B", "SLEEP_B", "min_pulse_width", "", "", [], pulse="high")
CELL = "sky130_fd_sc_hd__nokit_cell"


class FakeBisections:
    """Values in ps of a surface given as a function of the related and constrained transitions, one per edge;
    counts the searches it was asked for."""

    def __init__(self, surface):
        self.surface = surface
        self.known = {}
        self.asked = []

    def measure(self, pairs, phase=None, brackets=None):
        from fanload import constraint

        for item, search in pairs:
            key = (item.job.cell.name, search.key)
            self.asked.append(key)
            if key not in self.known:
                value = self.surface(search.related, search.constrained, search.edge) * 1e-12
                self.known[key] = constraint.Found(search, value, value - 1e-13, 1e-13, None, [])


def constraint_set(arc=HOLD, index_2=(0.01, 0.5, 1.5), edges=("rise",)):
    from fanload import constraint

    table = "rise_constraint" if edges != ("fall",) else "fall_constraint"
    return constraint.TableSet(FakeJob(), arc, table, edges, [0.01, 0.5, 1.5], list(index_2), 0.0005)


def bent(at, size):
    """A plane with a knee of the given size in ps along the related transition at a point."""
    return lambda x, y, edge: 10.0 + 20.0 * x - 30.0 * (y or 0.0) + size * abs(x - at) / 0.245


def test_plane_needs_no_refinement():
    item = constraint_set()
    attempts = library.refine_constraints([item], FakeBisections(bent(0.255, 0.0)), 3, 5.0, 2.0)
    assert [a.number for a in attempts[0]] == [0] and attempts[0][0].worst.ratio < 1e-6
    assert item.index_1 == [0.01, 0.5, 1.5]


def test_knee_between_index_points_gains_its_row():
    # Linear interpolation over 0.01 to 0.5 misses the knee at 0.255 by its whole size, on every column, so the
    # two-axis midpoints of that row add their columns too, as in a delay table.
    item = constraint_set()
    attempts = library.refine_constraints([item], FakeBisections(bent(0.255, -10.0)), 3, 5.0, 2.0)
    first, second = attempts[0]
    assert first.worst.error == pytest.approx(-0.010) and first.worst.point.transition == 0.255
    assert item.index_1 == [0.01, 0.255, 0.5, 1.5] and item.index_2 == [0.01, 0.255, 0.5, 1.0, 1.5]
    assert second.number == 1 and second.shape == (4, 5) and second.worst.ratio < 1e-6


@pytest.mark.parametrize("size, refined", [(1.99, False), (2.01, True)])
def test_miss_just_past_the_bound_refines(size, refined):
    # The knee's midpoint error is its size, against the 2 ps floor at a value of 14.8 ps.
    item = constraint_set(index_2=(0.01,))
    library.refine_constraints([item], FakeBisections(bent(0.255, -size)), 3, 5.0, 2.0)
    assert (0.255 in item.index_1) is refined


def test_table_that_keeps_missing_stops_after_its_refinements():
    # A square root bends at every scale near zero, so three halvings are not enough.
    item = constraint_set(index_2=(0.01,))
    surface = lambda x, y, edge: 400.0 * x ** 0.5
    attempts = library.refine_constraints([item], FakeBisections(surface), 3, 5.0, 2.0)
    assert [a.number for a in attempts[0]] == [0, 1, 2, 3]
    assert attempts[0][-1].worst.ratio > 1.0
    rows = library.constraints_left_out([item], attempts, "tt_025C_1v80")
    key = f"fanload-arc:{CELL}/tt_025C_1v80/SLEEP_B->D/hold_falling"
    assert list(rows.values()) == [f"{key}  unseen-point error {library.place(attempts[0][-1].worst)} "
                                   f"after 3 refinements"]
    # the chord of the last interval, 0.01 to 0.07125 ns, lies below the root at its middle
    worst = attempts[0][-1].worst
    chord = (400.0 * 0.01 ** 0.5 + 400.0 * 0.07125 ** 0.5) / 2
    assert worst.point.transition == 0.040625
    assert worst.error * 1e3 == pytest.approx(chord - 400.0 * 0.040625 ** 0.5, abs=2e-3)  # values kept to 1 fs


def test_passing_table_is_not_left_out():
    item = constraint_set()
    attempts = library.refine_constraints([item], FakeBisections(bent(0.255, 0.0)), 3, 5.0, 2.0)
    assert library.constraints_left_out([item], attempts, "tt_025C_1v80") == {}


def test_refinement_asks_only_for_open_tables_and_new_points():
    good, bad = constraint_set(), constraint_set(edges=("fall",))
    surface = lambda x, y, edge: bent(0.255, -10.0 if edge == "fall" else 0.0)(x, y, edge)
    bisections = FakeBisections(surface)
    library.refine_constraints([good, bad], bisections, 3, 5.0, 2.0)
    asked = [key for key in bisections.asked if key[1][3] == "rise"]
    assert len(asked) == 9 + 16
    assert len(set(bisections.asked)) == len(bisections.known)


@pytest.mark.parametrize("bent_edge", ["rise", "fall"])
@pytest.mark.parametrize("size, refined", [(10.0, True), (-10.0, False)])
def test_pulse_width_refines_on_the_wider_level_in_either_order(bent_edge, size, refined):
    # One stored level is a plane and the other carries the knee: only a knee that makes it the wider pulse
    # sets the table.
    item = constraint_set(PULSE, index_2=(), edges=("rise", "fall"))
    surface = lambda x, y, edge: 100.0 + bent(0.255, size if edge == bent_edge else 0.0)(x, y, edge)
    attempts = library.refine_constraints([item], FakeBisections(surface), 3, 5.0, 2.0)
    assert (item.index_1 == [0.01, 0.255, 0.5, 1.5]) is refined
    assert attempts[0][0].worst.point.load is None and (attempts[0][0].worst.ratio > 1.0) is refined


def written_latch(tmp_path):
    from test_liberty import CORNER as LIB_CORNER, latch
    from fanload import liberty

    result = latch()
    path = liberty.write([result], LIB_CORNER, tmp_path)[0]
    job = SimpleNamespace(cell=SimpleNamespace(name=result.view.cell), view=result.view)
    return job, path, result


def test_written_constraints_give_each_table_its_searches(tmp_path):
    job, path, result = written_latch(tmp_path)
    checks = library.written_constraints(job, path, 0.0005, [], "tt_025C_1v80")
    assert [(item.label, item.edges, len(item.index_1), len(item.index_2)) for item, _ in checks] == [
        ("SLEEP_B->D setup_falling rise_constraint", ("rise",), 3, 3),
        ("SLEEP_B->D setup_falling fall_constraint", ("fall",), 3, 3),
        ("SLEEP_B->D hold_falling rise_constraint", ("rise",), 3, 3),
        ("SLEEP_B->D hold_falling fall_constraint", ("fall",), 3, 3),
        ("SLEEP_B->SLEEP_B min_pulse_width rise_constraint", ("rise", "fall"), 3, 0)]
    assert checks[3][1] == result.constraints[1].fall_constraint


def test_written_constraint_left_out_is_passed_over(tmp_path):
    job, path, result = written_latch(tmp_path)
    key = library.constraint_key(job.cell.name, "tt_025C_1v80", result.constraints[1].arc)
    checks = library.written_constraints(job, path, 0.0005, [key], "tt_025C_1v80")
    assert [item.arc.timing_type for item, _ in checks] == ["setup_falling", "setup_falling", "min_pulse_width"]


@pytest.mark.parametrize("old, new, text", [
    ('timing_type : "hold_falling"', 'timing_type : "hold_rising"', "0 timing groups for SLEEP_B->D hold_falling"),
    # a fall_transition table in its place is not a constraint table, so the group lacks its fall_constraint
    ("fall_constraint (", "fall_transition (", "has rise_constraint, not rise_constraint, fall_constraint"),
])
def test_written_constraint_group_missing_or_short_fails(tmp_path, old, new, text):
    job, path, _ = written_latch(tmp_path)
    body = path.read_text()
    start = body.index('timing_type : "hold_falling"')
    head, tail = body[:start], body[start:]
    if old.startswith("timing_type"):
        path.write_text(head + tail.replace(old, new, 1))
    else:
        # the hold group's fall_constraint comes before its timing_type
        group = head.rindex("timing () {")
        path.write_text(head[:group] + head[group:].replace(old, new, 1) + tail)
    with pytest.raises(FanloadError, match=text):
        library.written_constraints(job, path, 0.0005, [], "tt_025C_1v80")


def test_place_of_a_constraint_miss_names_both_transitions():
    from fanload import report, verify

    two = verify.Miss(Point(0.255, 1.0), "both", "rise_constraint", -0.00666, 0.002)
    one = verify.Miss(Point(0.255, None), "index_1", "rise_constraint", 0.01416, 0.002)
    assert library.place(two) == "rise_constraint -6.66 ps at 0.255 ns by 1 ns (3.33 of the bound)"
    assert library.place(one) == "rise_constraint +14.16 ps at 0.255 ns (7.08 of the bound)"
    assert report.where(two) == "rise_constraint at 0.255 ns by 1 ns (both)"
    delay = verify.Miss(Point(1.07537, 0.0009), "both", "delay", 0.001, 0.002)
    assert report.where(delay) == "delay at 1.07537 ns, 0.0009 pF (both)"


def test_report_lists_every_attempt_of_a_constraint_table():
    from fanload import report, verify

    missed = verify.Miss(Point(0.255, 1.0), "both", "rise_constraint", -0.00666, 0.002)
    met = verify.Miss(Point(0.1325, 1.0), "index_1", "rise_constraint", 0.0011, 0.002)
    label = "SLEEP_B->D hold_falling rise_constraint"
    outcome = library.Outcome(
        results=[], reports=[library.ArcReport(CELL, label, met, 1, (4, 3), missed)],
        attempts=[(CELL, label, [library.Attempt(0, (3, 3), missed), library.Attempt(1, (4, 3), met)])])
    lines = report.lib_report(outcome, "tt_025C_1v80").splitlines()
    attempts = lines[lines.index("Constraint tables by attempt (0 on the kit's indices, then one per refinement)") + 2:]
    assert attempts[0].split() == [CELL, *label.split(), "0", "3x3", "-6.660", "3.33", "rise_constraint", "at",
                                   "0.255", "ns", "by", "1", "ns", "(both)"]
    assert attempts[1].split()[4:9] == ["1", "4x3", "+1.100", "0.55", "rise_constraint"]
    written = next(line for line in lines if line.startswith(CELL) and " 4x3 " in line and "2.000" in line)
    assert written.split()[4:8] == ["4x3", "+1.100", "2.000", "0.55"]


# ------------------------------------------------------------------------
# In ngspice
# ------------------------------------------------------------------------

CASES = __import__("pathlib").Path(__file__).parent / "cases"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"

# Midpoints where the latch's constraint tables on the kit's three transitions miss, and the sign of the table's
# error: below the latch's need (optimistic, a timer passes a data edge or pulse that the latch does not tolerate)
# or above it (pessimistic). Each row stays.
KIT_INDEX_MISSES = [
    ("hold_falling",    "rise_constraint", 0.255, 1.0,   "optimistic"),
    ("setup_falling",   "rise_constraint", 0.255, 0.255, "pessimistic"),
    ("setup_falling",   "rise_constraint", 0.255, 1.0,   "pessimistic"),
    ("hold_falling",    "rise_constraint", 0.255, 0.255, "optimistic"),
    ("min_pulse_width", "rise_constraint", 0.255, None,  "pessimistic"),
    ("setup_falling",   "fall_constraint", 0.255, 0.255, "pessimistic"),
    ("min_pulse_width", "rise_constraint", 1.0,   None,  "optimistic"),
    ("hold_falling",    "fall_constraint", 0.255, 0.255, "optimistic"),
]


@pytest.mark.ngspice
@pytest.mark.parametrize("timing_type, table, related, constrained, sense", KIT_INDEX_MISSES)
def test_constraint_check_finds_the_kit_index_misses(timing_type, table, related, constrained, sense):
    from fanload import constraint

    prepared, grids = library.prepare("tt_025C_1v80", [LATCH], None)
    job = prepared[0]
    load = constraint.constraint_load(job.view, grids[LATCH])
    checks = library.written_constraints(job, CASES / "inputisolatch_1_kit_index.lib", load, [], "tt_025C_1v80")
    chosen = [(item, written) for item, written in checks if (item.arc.timing_type, item.table) == (timing_type, table)]
    [(item, misses)] = library.check_constraints(chosen, constraint.Bisections())
    miss = next(m for m in misses if (m.point.transition, m.point.load) == (related, constrained))
    assert miss.ratio > 1.0 and (miss.error < 0) is (sense == "optimistic"), library.place(miss)
