# ------------------------------------------------------------------------
# grid.py  Multilinear tables on uniform grids
# ------------------------------------------------------------------------

from __future__ import annotations

import itertools

import numpy as np

from ..model import FanloadError

UNIFORM = 1e-6      # largest step mismatch, as a share of the step, of a uniform axis


class Outside(FanloadError):
    """A point past the end of a grid."""


class Grid:
    """Values over a uniform grid in any number of axes, each point a row of outputs, looked up multilinearly."""

    def __init__(self, axes: list[list[float]], values, name: str = "table"):
        values = np.asarray(values, dtype=float)
        self.name = name
        self.dimension = len(axes)
        if self.dimension < 1:
            raise FanloadError(f"{name} has no axis")
        counts = [len(axis) for axis in axes]
        if values.ndim != self.dimension + 1 or list(values.shape[:-1]) != counts:
            raise FanloadError(f"{name}: values of shape {values.shape} do not fit axes of {counts} points")
        if not np.all(np.isfinite(values)):
            raise FanloadError(f"{name} holds a value that is not finite")
        for number, axis in enumerate(axes):
            if len(axis) < 2:
                raise FanloadError(f"{name}: axis {number} has fewer than two points")
            steps = np.diff(np.asarray(axis, dtype=float))
            if not np.all(steps > 0) or np.ptp(steps) > UNIFORM * steps[0]:
                raise FanloadError(f"{name}: axis {number} is not uniform and ascending")
        self.low = np.array([axis[0] for axis in axes], dtype=float)
        self.high = np.array([axis[-1] for axis in axes], dtype=float)
        self.counts = np.array(counts)
        self.step = (self.high - self.low) / (self.counts - 1)
        self.outputs = values.shape[-1]
        self.flat = values.reshape(-1, self.outputs)
        strides = np.cumprod([1] + counts[::-1][:-1])[::-1]
        self.strides = np.array(strides)
        self.bits = np.array(list(itertools.product((0, 1), repeat=self.dimension)))
        self.offsets = self.bits @ self.strides
        self.last = [int(count) - 1 for count in counts]
        self.stride_list = [int(stride) for stride in strides]
        self.low = [float(value) for value in self.low]
        self.step = [float(value) for value in self.step]

    def __call__(self, point) -> np.ndarray:
        """Outputs at one point; a point past either end of an axis is refused."""
        where = [(float(value) - low) / step for value, low, step in zip(point, self.low, self.step)]
        for value, last in zip(where, self.last):
            if not -UNIFORM <= value <= last + UNIFORM:
                raise Outside(f"{self.name}: the point {', '.join(f'{float(v):.4g}' for v in point)} lies outside "
                              f"the grid")
        return self.inside(where)

    def clamped(self, point) -> np.ndarray:
        """Outputs at the nearest point of the grid; only a solver's trial steps, which are checked after, use it."""
        where = [min(max((float(value) - low) / step, 0.0), last)
                 for value, low, step, last in zip(point, self.low, self.step, self.last)]
        return self.inside(where)

    def inside(self, where: list[float]) -> np.ndarray:
        # weights in the order of self.bits, the first axis slowest
        base, weights = 0, [1.0]
        for value, last, stride in zip(where, self.last, self.stride_list):
            cell = min(max(int(value), 0), last - 1)
            share = value - cell
            base += cell * stride
            weights = [weight * factor for weight in weights for factor in (1.0 - share, share)]
        return np.dot(weights, self.flat[self.offsets + base])
