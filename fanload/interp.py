# ------------------------------------------------------------------------
# interp.py  Table lookup as OpenSTA does it
# ------------------------------------------------------------------------

from __future__ import annotations

import bisect
import math

from .model import FanloadError, Table


def lookup(table: Table, x: float, y: float | None = None) -> float:
    """Bilinear within the grid, linear extrapolation outside it."""
    check(table)

    if not table.index_2:
        if y is not None:
            raise FanloadError("1-D table looked up with a second variable")
        _finite("lookup point", [x])
        return _along(table.index_1, table.values[0], x)

    if y is None:
        raise FanloadError("2-D table looked up without its second variable")
    _finite("lookup point", [x, y])

    column = [_along(table.index_2, row, y) for row in table.values]
    return _along(table.index_1, column, x)


class Bilinear:
    """A two-axis table checked once, for many lookups with the rule of lookup()."""

    def __init__(self, table: Table):
        check(table)
        if not table.index_2:
            raise FanloadError("a bilinear table needs two axes")
        self.index_1 = list(table.index_1)
        self.index_2 = list(table.index_2)
        self.values = [list(row) for row in table.values]

    def __call__(self, x: float, y: float) -> float:
        if len(self.index_1) == 1:
            return _along(self.index_2, self.values[0], y)
        upper = min(max(bisect.bisect_right(self.index_1, x), 1), len(self.index_1) - 1)
        lower = upper - 1
        rows = [_along(self.index_2, self.values[k], y) for k in (lower, upper)]
        return _along(self.index_1[lower:upper + 1], rows, x)


def check(table: Table) -> None:
    """Fail unless the values match the indices in shape and all are finite."""
    if not table.index_1:
        raise FanloadError("table has an empty index_1")
    _ascending("index_1", table.index_1)

    if table.index_2:
        _ascending("index_2", table.index_2)
        rows, columns = len(table.index_1), len(table.index_2)
    else:
        rows, columns = 1, len(table.index_1)

    if len(table.values) != rows or any(len(row) != columns for row in table.values):
        shape = [len(row) for row in table.values]
        raise FanloadError(f"table values of row lengths {shape} do not match "
                           f"indices of {len(table.index_1)} by {len(table.index_2)}")
    for row in table.values:
        _finite("table value", row)


# ------------------------------------------------------------------------
# One axis
# ------------------------------------------------------------------------

def _along(index: list[float], values: list[float], point: float) -> float:
    if len(index) == 1:
        return values[0]

    # Points outside the grid use the end interval, so the line extends past it.
    upper = bisect.bisect_right(index, point)
    upper = min(max(upper, 1), len(index) - 1)
    lower = upper - 1

    fraction = (point - index[lower]) / (index[upper] - index[lower])
    return values[lower] + fraction * (values[upper] - values[lower])


def _ascending(name: str, index: list[float]) -> None:
    _finite(name, index)
    for left, right in zip(index, index[1:]):
        if not right > left:
            raise FanloadError(f"table {name} is not strictly ascending: {index}")


def _finite(name: str, numbers: list[float]) -> None:
    for number in numbers:
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise FanloadError(f"{name} is not a finite number: {number!r}")
