# ------------------------------------------------------------------------
# test_tables.py  Arc tables from stored side-state results
# ------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from fanload import characterize as ch
from fanload.model import Arc, Cell, FanloadError

INDEX_1 = [0.01, 0.23, 1.5]
INDEX_2 = [0.0005, 0.04]
FIGURES = ("delay", "transition", "energy")

# table each figure must give, rows by transition, columns by load
EXPECTED = {
    "delay":      [[0.10, 0.42], [0.25, 0.57], [0.66, 0.93]],
    "transition": [[0.05, 0.61], [0.18, 0.70], [0.87, 1.24]],
    "energy":     [[0.0031, 0.0027], [0.0044, -0.0012], [0.0102, 0.0095]],
}

# side state holding that figure at each point
SLOWEST = {
    "delay":      [[0, 1], [1, 0], [2, 1]],
    "transition": [[1, 0], [0, 1], [2, 0]],
    "energy":     [[0, 0], [1, 0], [1, 2]],
}

# side state 2 leaves its output still in the first two rows. The negative energy sits there so that a still
# state read as zero would win it.
STILL = {(2, 0, 0), (2, 0, 1), (2, 1, 0), (2, 1, 1)}

# build_tables reads only the cell name of its job
JOB = SimpleNamespace(cell=Cell("fanload_case_nand3", [], [], ""))
VECTORS = [{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}]
EDGES = ch.arc_edges(Arc("Y", "A", "combinational", "negative_unate", "", VECTORS), "rise")


def figure(name: str, state: int, i: int, j: int) -> float:
    value = EXPECTED[name][i][j]
    return value if SLOWEST[name][i][j] == state else value - 0.1 * (1 + state) * abs(value)


def filled_simulator(still=STILL) -> ch.ArcSimulator:
    sim = ch.ArcSimulator(jobs=1)
    for i, transition in enumerate(INDEX_1):
        for j, load in enumerate(INDEX_2):
            for state, edge in enumerate(EDGES):
                if (state, i, j) in still:
                    found = ch.PointResult(None, None, None, 0.0, 0.0)
                else:
                    found = ch.PointResult(*(figure(name, state, i, j) for name in FIGURES), 0.0, 1.8)
                sim.known[(JOB.cell.name, edge, ch.Point(transition, load))] = found
    return sim


def test_slowest_side_state_per_point_and_figure():
    for name in FIGURES:
        assert {0, 1} <= {state for row in SLOWEST[name] for state in row}
    tables = ch.build_tables(filled_simulator(), JOB, EDGES, INDEX_1, INDEX_2)
    # the slowest figure is the stored value itself, so it compares exactly
    for name, table in zip(FIGURES, tables):
        assert (table.index_1, table.index_2) == (INDEX_1, INDEX_2)
        assert table.values == EXPECTED[name], name


def test_point_with_every_state_still_fails():
    still = STILL | {(0, 2, 1), (1, 2, 1), (2, 2, 1)}
    with pytest.raises(FanloadError, match="no side state"):
        ch.build_tables(filled_simulator(still), JOB, EDGES, INDEX_1, INDEX_2)


def test_missing_point_fails():
    sim = filled_simulator()
    del sim.known[(JOB.cell.name, EDGES[1], ch.Point(INDEX_1[1], INDEX_2[0]))]
    # result() looks the point up in a plain dict, so the miss surfaces as KeyError
    with pytest.raises(KeyError):
        ch.build_tables(sim, JOB, EDGES, INDEX_1, INDEX_2)


def test_slowest_takes_largest_in_both_orders():
    assert ch.slowest([0.21, 0.34, None]) == 0.34
    assert ch.slowest([None, 0.34, 0.21]) == 0.34
    with pytest.raises(FanloadError):
        ch.slowest([None, None, None])
