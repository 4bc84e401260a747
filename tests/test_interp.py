# ------------------------------------------------------------------------
# test_interp.py  Table lookup
# ------------------------------------------------------------------------

import pytest

from fanload.interp import Bilinear, lookup
from fanload.model import FanloadError, Table

# Corners 1.0, 2.0, 2.5 and 6.5 all differ
GRID = Table([0.1, 0.3, 0.7], [0.01, 0.05], [[1.0, 2.0],
                                             [1.5, 3.5],
                                             [2.5, 6.5]])
LINE = Table([0.1, 0.3, 0.7], [], [[4.0, 5.0, 7.0]])


@pytest.mark.parametrize("x, y, expected", [
    (0.1, 0.01, 1.0),
    (0.7, 0.05, 6.5),
    (0.3, 0.05, 3.5),
    (0.2, 0.02, 1.625),     # off the grid in both axes
    (0.6, 0.04, 4.875),     # last interval of both axes
    (0.6, 0.02, 3.125),     # last interval of index_1 only
    (0.9, 0.07, 10.5),      # beyond the grid
    (0.0, 0.0, 0.625),      # below the grid
])
def test_bilinear(x, y, expected):
    assert lookup(GRID, x, y) == pytest.approx(expected, abs=1e-12)
    assert Bilinear(GRID)(x, y) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("x, expected", [(0.1, 4.0), (0.5, 6.0), (0.7, 7.0), (1.1, 9.0), (0.0, 3.5)])
def test_one_axis(x, expected):
    assert lookup(LINE, x) == pytest.approx(expected, abs=1e-12)


def test_single_point_axis_is_constant_along_it():
    table = Table([0.1, 0.5], [0.02], [[1.0], [3.0]])
    assert lookup(table, 0.2, 0.9) == pytest.approx(1.5)


MALFORMED = {
    "missing row":       Table([0.1, 0.3, 0.7], [0.01, 0.05], [[1.0, 2.0], [1.5, 3.5]]),
    "short row":         Table([0.1, 0.3, 0.7], [0.01, 0.05], [[1.0, 2.0], [1.5], [2.5, 6.5]]),
    "column for a line": Table([0.1, 0.3, 0.7], [], [[4.0], [5.0], [7.0]]),
    "descending index":  Table([0.3, 0.1, 0.7], [0.01, 0.05], [[1.0, 2.0], [1.5, 3.5], [2.5, 6.5]]),
    "repeated index":    Table([0.1, 0.3, 0.7], [0.05, 0.05], [[1.0, 2.0], [1.5, 3.5], [2.5, 6.5]]),
    "empty index":       Table([], [], [[]]),
    "not a number":      Table([0.1, 0.3, 0.7], [0.01, 0.05], [[1.0, 2.0], [1.5, float("nan")], [2.5, 6.5]]),
}


@pytest.mark.parametrize("name", MALFORMED)
def test_malformed_table_fails(name):
    with pytest.raises(FanloadError, match="table"):
        lookup(MALFORMED[name], 0.2, None if not MALFORMED[name].index_2 else 0.02)


def test_wrong_number_of_variables_fails():
    with pytest.raises(FanloadError, match="without its second variable"):
        lookup(GRID, 0.2)
    with pytest.raises(FanloadError, match="with a second variable"):
        lookup(LINE, 0.2, 0.02)
    with pytest.raises(FanloadError, match="lookup point"):
        lookup(GRID, float("inf"), 0.02)


def test_checked_table_refuses_one_axis_and_garbled_values():
    with pytest.raises(FanloadError, match="two axes"):
        Bilinear(LINE)
    with pytest.raises(FanloadError, match="not a finite number"):
        Bilinear(Table([0.1, 0.3], [0.01, 0.05], [[1.0, 2.0], [float("nan"), 3.5]]))
