# ------------------------------------------------------------------------
# opensta.py  OpenSTA's delay calculation beside the model
# ------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from .. import interp, kit, ngspice, sta
from ..model import FanloadError, Table
from .sweep import Check, Outcome, error_text, figure_checks, worst_pair

STA_FOLDER = Path("build/sta/ceff")


@dataclass(frozen=True)
class ReadCheck:
    sessions:  int
    instances: int
    nets:      int
    logs:      list[Path]


def sta_point(outcome: Outcome) -> sta.Point:
    spec, load = outcome.spec, outcome.load
    return sta.Point(spec.target.name, spec.edge.input, spec.edge.pin, spec.edge.side, spec.edge.in_edge,
                     spec.edge.out_edge, load.transition, load.pi.c1, load.pi.r, load.pi.c2)


def opensta(outcomes: list[Outcome], library: Path, jobs: int | None = None,
            folder: Path = STA_FOLDER) -> ReadCheck:
    """OpenSTA's delay calculation of every point, one session per cell; every session is also a read check."""
    import concurrent.futures

    cells: dict[str, list[Outcome]] = {}
    for outcome in outcomes:
        cells.setdefault(outcome.spec.target.name, []).append(outcome)

    def session(cell: str) -> list[sta.Figures]:
        return sta.dcalc([sta_point(outcome) for outcome in cells[cell]], library,
                         folder / kit.short_name(cell))

    workers = min(jobs or ngspice.default_jobs(), max(len(cells), 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        found = dict(zip(cells, pool.map(session, cells)))
    for cell, members in cells.items():
        for outcome, figures in zip(members, found[cell]):
            outcome.opensta = figures
    logs = [folder / kit.short_name(cell) / "ceff.log" for cell in cells]
    return ReadCheck(len(cells), len(outcomes), 2 * len(outcomes), logs)


def sta_checks(outcome: Outcome) -> list[Check]:
    """OpenSTA's near and far figures and Ceff against the direct run, under the class bound; never gated."""
    if outcome.opensta is None:
        raise FanloadError(f"{outcome.where} has no OpenSTA figures")
    return figure_checks(outcome.opensta, outcome.direct, outcome.bound)


@dataclass(frozen=True)
class Apart:
    """OpenSTA and the Liberty view further apart than the bound on one near figure."""
    figure:  str                    # near delay or near slew
    opensta: float                  # ns
    view:    float
    direct:  float
    allowed: float

    @property
    def nearer(self) -> str:
        sta_error, view_error = abs(self.opensta - self.direct), abs(self.view - self.direct)
        if sta_error == view_error:
            return "neither"
        return "OpenSTA" if sta_error < view_error else "the Liberty view"


def apart(outcome: Outcome) -> list[Apart]:
    """Near figures on which OpenSTA and the Liberty view differ by more than the bound of the direct run."""
    if outcome.opensta is None or outcome.view is None:
        return []
    found = []
    for figure, opensta_value, view_value, direct_value in (
            ("near delay", outcome.opensta.near_delay, outcome.view.delay, outcome.direct.near_delay),
            ("near slew", outcome.opensta.near_slew, outcome.view.slew, outcome.direct.near_slew)):
        allowed = outcome.bound.allowed(direct_value)
        if abs(opensta_value - view_value) > allowed:
            found.append(Apart(figure, opensta_value, view_value, direct_value, allowed))
    return found


def table_load(delay: Table, transition: float, target: float) -> float | None:
    """Capacitance in fF at which the written delay table gives the target delay at the input transition, with
    the table extrapolated from zero to twice its last load; None where it does not reach the target there."""
    def gap(load: float) -> float:
        return interp.lookup(delay, transition, load) - target

    low, high = 0.0, 2.0 * delay.index_2[-1]
    if gap(low) * gap(high) > 0:
        return None
    return brentq(gap, low, high, xtol=1e-9) * 1e3


def apart_note(outcome: Outcome, item: Apart) -> str:
    """Which of the two is nearer ngspice, and the capacitance or waveform that each read its figure from."""
    model, found = outcome.model.figures, outcome.opensta
    head = (f"note: OpenSTA and the Liberty view differ by {(item.opensta - item.view) * 1e3:+.2f} ps on "
            f"{item.figure}, past the bound of {item.allowed * 1e3:.2f} ps; {item.nearer} is nearer ngspice "
            f"(OpenSTA {(item.opensta - item.direct) * 1e3:+.2f} ps, the view "
            f"{(item.view - item.direct) * 1e3:+.2f} ps).")
    if item.figure == "near delay":
        matched = table_load(outcome.spec.delay, outcome.load.transition, item.direct)
        reach = ("the table does not reach ngspice's delay at this transition" if matched is None
                 else f"the table gives ngspice's delay at {matched:.2f} fF")
        return (f"{head} Both read the written delay table at {outcome.load.transition:g} ns, OpenSTA at "
                f"{found.ceff:.2f} fF, the Ceff of its own driver (a ramp behind a resistance taken from the "
                f"tables) on its reduced pi, the view at {model.ceff:.2f} fF, the Ceff of the current-source model; "
                f"{reach}.")
    return (f"{head} OpenSTA gives the slew of its own driver waveform on the reduced pi (its table transition "
            f"at Ceff is {found.table_slew * 1e3:.2f} ps), the view the written transition at the model's "
            f"Ceff2080 of {model.ceff2080:.2f} fF.")


def unsolved_text(outcomes: list[Outcome]) -> str:
    """OpenSTA's worst near errors on the points where the model gave no figures, which the tables leave out."""
    members = [outcome for outcome in outcomes if outcome.model.failure and outcome.opensta is not None]
    if not members:
        return "The model solved every point."
    parts = []
    for k, figure in enumerate(("near delay", "near slew")):
        check, owner = worst_pair([(sta_checks(outcome)[k], outcome) for outcome in members])
        parts.append(f"{figure} {error_text(check)} at {owner.where}")
    return (f"On the {len(members)} points where the model gave no figures, OpenSTA's worst errors are "
            f"{parts[0]}, and {parts[1]}.")
