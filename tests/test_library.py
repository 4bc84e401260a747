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
