# ------------------------------------------------------------------------
# load.py  Pi loads and the sweep's set
# ------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

from .. import netlist
from ..model import FanloadError


@dataclass(frozen=True)
class Pi:
    c1: float       # fF, at the driver pin
    r:  float       # kOhm
    c2: float       # fF, at the far end

    @property
    def total(self) -> float:
        return self.c1 + self.c2

    @property
    def lumped(self) -> bool:
        """No wire between the two capacitances: one node."""
        return self.r == 0 or self.c2 == 0

    @property
    def text(self) -> str:
        return f"{self.c1:g} fF, {self.r:g} kohm, {self.c2:g} fF"


@dataclass(frozen=True)
class Load:
    """One point: an input transition in ns into a pi load."""
    transition: float
    pi:         Pi


# ------------------------------------------------------------------------
# Sweep set
# ------------------------------------------------------------------------

STRONG_SHIELD = Pi(2.0, 5.0, 60.0)
REVIEW_SHIELD = Pi(1.0, 8.0, 40.0)
SHIELDS       = (STRONG_SHIELD, REVIEW_SHIELD)
SWEEP_TOTALS  = (10.0, 40.0, 100.0)         # fF
SWEEP_SHARES  = (0.1, 0.5)                  # C1 over the total
SWEEP_WIRES   = (0.5, 2.0, 5.0, 10.0)       # kOhm


def parse_pi(text: str) -> Pi:
    """C1,R,C2 with bare numbers in fF, kOhm and fF, or SPICE suffixes (5f,2k,25f)."""
    parts = text.split(",")
    if len(parts) != 3:
        raise FanloadError(f"--pi {text!r} must hold C1,R,C2 (fF, kohm, fF, or with SPICE suffixes)")
    values = []
    for part, name, scale in zip(parts, ("C1", "R", "C2"), (1e15, 1e-3, 1e15)):
        try:
            value = netlist.scaled(part, scale)
        except ValueError as error:
            raise FanloadError(f"--pi {text!r}: {name} {error}") from None
        if not math.isfinite(value) or value < 0:
            raise FanloadError(f"--pi {text!r}: {name} must be zero or positive")
        values.append(value)
    pi = Pi(*values)
    if pi.total <= 0:
        raise FanloadError(f"--pi {text!r} holds no capacitance")
    return pi


def sweep_loads() -> list[Pi]:
    """The shielding grid, then the strong and the review shield."""
    loads = [Pi(round(total * share, 6), wire, round(total * (1 - share), 6))
             for total in SWEEP_TOTALS for share in SWEEP_SHARES for wire in SWEEP_WIRES]
    return loads + list(SHIELDS)
