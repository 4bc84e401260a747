# ------------------------------------------------------------------------
# constraint.py  Setup, hold and pulse width of a latch
# ------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

from . import characterize as ch
from . import deck, ngspice
from .characterize import latch_enable, latch_output
from .discover import STATE
from .model import Arc, CellView, ConstraintTables, FanloadError, Table, vector_key

# ------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------

KINDS = {
    "setup_rising":    "setup",
    "setup_falling":   "setup",
    "hold_rising":     "hold",
    "hold_falling":    "hold",
    "min_pulse_width": "pulse",
}

STEPS        = 15          # bisection steps after the two bracket ends, enough for the ss index to 5 ns
RESOLUTION   = 1e-12       # s, widest bracket the steps may leave
NARROW_LAST  = 0.2e-12     # s, widest last bracket of a search inside a predicted bracket
FAR          = 1e-9        # s, beyond both ramps at a bracket end, and settling before the late sample
DEGRADE      = 1.10        # delay and arrival at most this multiple of their far values (violation_delay_degrade_pct 10)
LATE_BAND    = 0.10        # share of the swing: stored value at the late sample
HOLD_BAND    = 0.20        # share of the swing: output from its stored rail throughout a hold run
T_START      = 0.1e-9      # s, first edge of a run at the earliest
NEVER        = 1e6         # left in a figure whose measure finds nothing (s or V)
SWEEP_POINTS = 41          # offsets of the second simulation
SWEEP_SHARE  = 0.25        # sweep spacing as a share of the bisection's resolution
JUDGE_SLACK  = 1e-4        # relative: the deck's and fanload's verdicts may differ this close to a limit
DIGITS       = 6           # decimals of a written constraint in ns
FIGURES      = ("offset", "delay", "arrive", "late", "top", "bottom", "pass")


# ------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Search:
    arc:         Arc
    edge:        str              # rise or fall: the data edge, or for a pulse the output edge it stores
    related:     float            # ns, enable transition
    constrained: float | None     # ns, data transition; None for a pulse

    @property
    def kind(self) -> str:
        return KINDS[self.arc.timing_type]

    @property
    def table(self) -> str:
        return f"{self.edge}_constraint"

    @property
    def label(self) -> str:
        point = f"{self.related:g} ns" + ("" if self.constrained is None else f" by {self.constrained:g} ns")
        return f"{self.arc.timing_type} {self.arc.pin} {self.edge} against {self.arc.related_pin} at {point}"

    @property
    def key(self) -> tuple:
        arc = self.arc
        return (arc.timing_type, arc.pin, arc.related_pin, self.edge, self.related, self.constrained)


def constraint_arcs(view: CellView) -> list[Arc]:
    return [arc for arc in view.arcs if arc.timing_type in KINDS]


# ------------------------------------------------------------------------
# Tables and their searches
# ------------------------------------------------------------------------

@dataclass
class TableSet:
    """One written constraint table and the searches behind it. Its points are ch.Point with the related pin
    transition as transition and the constrained pin transition, None for a pulse width, as load."""
    job:     ch.Job
    arc:     Arc
    table:   str                  # rise_constraint or fall_constraint
    edges:   tuple[str, ...]      # the data edge, or both stored levels of a pulse width
    index_1: list[float]          # ns, related pin transition
    index_2: list[float]          # ns, constrained pin transition; empty for a pulse width
    load:    float                # pF on the latch output

    @property
    def label(self) -> str:
        return f"{self.arc.related_pin}->{self.arc.pin} {self.arc.timing_type} {self.table}"

    def grid_points(self) -> list[ch.Point]:
        return [ch.Point(x, y) for x in self.index_1 for y in (self.index_2 or [None])]

    def searches(self, points: list[ch.Point]) -> list[Search]:
        return [Search(self.arc, edge, point.transition, point.load) for edge in self.edges for point in points]


def table_sets(job: ch.Job, grid) -> list[TableSet]:
    """Every constraint table of the cell on the kit's indices: setup and hold per data edge, and a pulse width
    over both stored levels."""
    view = job.view
    load = constraint_load(view, grid)
    found = []
    for arc in constraint_arcs(view):
        axes = grid.constraint.get((arc.pin, arc.related_pin, arc.timing_type))
        if axes is None:
            raise FanloadError(f"{view.cell}: the shipped file has no {arc.timing_type} table of {arc.pin} "
                               f"to take indices from")
        related = ch.index(axes.index_1)
        if KINDS[arc.timing_type] == "pulse":
            if axes.index_2:
                raise FanloadError(f"{view.cell}: the shipped min_pulse_width index of {arc.pin} has two axes")
            found.append(TableSet(job, arc, "rise_constraint", ("rise", "fall"), related, [], load))
        else:
            constrained = ch.index(axes.index_2)
            if not constrained:
                raise FanloadError(f"{view.cell}: the shipped {arc.timing_type} index of {arc.pin} has one axis")
            found += [TableSet(job, arc, f"{edge}_constraint", (edge,), related, constrained, load)
                      for edge in ("rise", "fall")]
    return found


def searches(job: ch.Job, grid) -> list[Search]:
    """Every point of every constraint table that the kit gives this cell."""
    return [search for item in table_sets(job, grid) for search in item.searches(item.grid_points())]


def value(item: TableSet, found: dict, point: ch.Point) -> float:
    """The table's figure at one point in ns: the search's value, or the wider of the two stored levels."""
    values = []
    for search in item.searches([point]):
        key = (item.job.cell.name, search.key)
        if key not in found:
            raise FanloadError(f"{item.job.cell.name}: no {search.label}")
        values.append(found[key].ns)
    return max(values)


def table(item: TableSet, found: dict) -> Table:
    """The table on the set's indices; a pulse width's one axis is one row."""
    if not item.index_2:
        return Table(list(item.index_1), [], [[value(item, found, ch.Point(x, None)) for x in item.index_1]])
    rows = [[value(item, found, ch.Point(x, y)) for y in item.index_2] for x in item.index_1]
    return Table(list(item.index_1), list(item.index_2), rows)


# ------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    low:      float       # s, failing end of the bracket
    high:     float       # s, passing end
    t_late:   float       # s, stored value judged here
    t_stop:   float
    t_step:   float
    stored:   float       # V, output at the late sample when the run passes
    fields:   dict        # deck fields shared by the bisection and the sweep

    @property
    def resolution(self) -> float:
        return (self.high - self.low) / 2 ** STEPS


def output_level(view: CellView, output: str, data: int, enable: int, state: int) -> int:
    vector = {name: (data if name == view.latch.data_in else enable) for name in view.inputs}
    level = view.truth[output][vector_key({**vector, STATE: state})]
    if level not in (0, 1):
        raise FanloadError(f"{view.cell}: {output} is {level} at data {data}, enable {enable}, state {state}")
    return level


def plan(job: ch.Job, search: Search, load: float) -> Plan:
    view, conds = job.view, job.conds
    vdd = conds.vdd
    if view.latch is None:
        raise FanloadError(f"{view.cell} holds no latch; constraints are measured on a latch only")
    enable, opened = latch_enable(view)
    data = view.latch.data_in
    if search.arc.related_pin != enable:
        raise FanloadError(f"{view.cell}: {search.label} is not against the latch enable {enable}")
    if sorted(view.inputs) != sorted([enable, data]):
        raise FanloadError(f"{view.cell}: a latch with inputs other than {data} and {enable} is not characterised")
    output = latch_output(view)
    related = conds.ramp(search.related)
    mid = conds.input_mid * vdd

    if search.kind == "pulse":
        if (search.arc.pulse == "high") != (opened == 1):
            raise FanloadError(f"{view.cell}: a {search.arc.pulse} pulse of {enable} does not open the latch")
        if not opened:
            raise FanloadError(f"{view.cell}: an active-low enable pulse is not supported")
        wanted = 1 if search.edge == "rise" else 0
        chosen = [d for d in (0, 1) if output_level(view, output, d, opened, d) == wanted
                  and output_level(view, output, d, 1 - opened, 1 - d) != wanted]
        if len(chosen) != 1:
            raise FanloadError(f"{view.cell}: no data level makes {output} {search.edge} on an {enable} pulse")
        level = chosen[0]
        t_open = T_START + related / 2
        low, high = 0.0, related + FAR
        t_late = t_open + high + related / 2 + FAR
        top = f"{vdd:g}*(0.5+min(offset,{related:.6e})/{2 * related:.6e})"
        rise_end = f"'{t_open:.6e}+min(offset,{related:.6e})/2'"
        fall_start = f"'{t_open:.6e}+offset-min(offset,{related:.6e})/2+1f'"
        closed_level = 0.0
        stimulus = [
            f"V{data:<8} {data:<8} 0 {vdd * level:g}",
            # The two inner corners meet for a pulse narrower than its ramps, and 1 fs keeps them apart.
            f"V{enable:<8} {enable:<8} 0 pwl(0 {closed_level:g} {t_open - related / 2:.6e} {closed_level:g} "
            f"{rise_end} '{top}' {fall_start} '{top}' '{t_open:.6e}+offset+{related / 2:.6e}' {closed_level:g})",
        ]
        sources = ch.sources(view, vdd, {}) + "\n" + ch.state_guess(view, f"{ch.state_level(view, {STATE: 1 - level}, vdd):g}")
        stored = vdd * wanted
        trigger, trigger_edge = enable, "rise"
        output_edge = search.edge
        judge = timed_judge(stored, vdd)
        step_ramp = related
    else:
        closing = "fall" if search.arc.timing_type.endswith("_falling") else "rise"
        if closing != ("fall" if opened else "rise"):
            raise FanloadError(f"{view.cell}: {search.arc.timing_type} is not against the closing edge of {enable}")
        constrained = conds.ramp(search.constrained)
        before, after = (0, 1) if search.edge == "rise" else (1, 0)
        reach = related / 2 + constrained / 2 + FAR
        t_close = T_START + constrained + related / 2 + FAR
        low, high = -reach, reach
        t_late = t_close + reach + constrained / 2 + FAR
        centre = f"{t_close:.6e}-offset" if search.kind == "setup" else f"{t_close:.6e}+offset"
        opened_level, closed_level = vdd * opened, vdd * (1 - opened)
        stimulus = [
            f"V{enable:<8} {enable:<8} 0 pwl(0 {opened_level:g} {t_close - related / 2:.6e} {opened_level:g} "
            f"{t_close + related / 2:.6e} {closed_level:g})",
            f"V{data:<8} {data:<8} 0 pwl(0 {vdd * before:g} '{centre}-{constrained / 2:.6e}' {vdd * before:g} "
            f"'{centre}+{constrained / 2:.6e}' {vdd * after:g})",
        ]
        sources = ch.sources(view, vdd, {})
        start_level = output_level(view, output, before, opened, before)
        end_level = output_level(view, output, after, opened, after)
        if start_level == end_level:
            raise FanloadError(f"{view.cell}: {output} does not follow {data} while {enable} is open")
        trigger, trigger_edge = data, search.edge
        output_edge = "rise" if end_level > start_level else "fall"
        if search.kind == "setup":
            stored = vdd * end_level
            judge = timed_judge(stored, vdd)
        else:
            stored = vdd * start_level
            band = HOLD_BAND * vdd
            judge = (f"(abs(late - {stored:g}) le {LATE_BAND * vdd:g}) & (abs(top - {stored:g}) le {band:g}) & "
                     f"(abs(bottom - {stored:g}) le {band:g})")
        step_ramp = min(related, constrained)

    if high - low > RESOLUTION * 2 ** STEPS:
        raise FanloadError(f"{view.cell} {search.label}: bracket of {(high - low) * 1e9:.3f} ns is wider than "
                           f"{STEPS} steps can narrow to {RESOLUTION * 1e12:g} ps")
    t_stop = t_late / ch.LATE
    t_step = ch.largest_step(step_ramp, FAR)
    fields = {
        "cellname": view.cell, "label": search.label, "sources": sources, "stimulus": "\n".join(stimulus),
        "ports": " ".join(job.cell.ports), "output": output, "cload": f"{load * 1e-12:.6e}",
        "high": f"{high:.6e}", "never": f"{NEVER:g}",
    }
    far = conds.slew_high if output_edge == "rise" else conds.slew_low
    measure = deck.template("constraint_measure.sp").substitute(
        tstep=f"{t_step:.6e}", tstop=f"{t_stop:.6e}", tmax=f"{t_step:.6e}", never=f"{NEVER:g}",
        trigger=trigger, trigger_edge=trigger_edge, output=output, output_edge=output_edge,
        v_mid=f"{mid:.6g}", v_far=f"{far * vdd:.6g}", t_late=f"{t_late:.6e}", judge=judge)
    fields["measure"] = measure
    return Plan(low, high, t_late, t_stop, t_step, stored, fields)


def timed_judge(stored: float, vdd: float) -> str:
    """The deck's verdict where the output must move: stored late, and its last crossings of the middle and of
    the far slew threshold each within DEGRADE of the far run's, so that an output stalling short of its rail fails."""
    return (f"(abs(late - {stored:g}) le {LATE_BAND * vdd:g}) & (delay le {DEGRADE:g} * reference) & "
            f"(arrive le {DEGRADE:g} * arrival)")


# ------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    offset:  float           # s
    delay:   float | None    # s, to the output's last middle crossing, None where none was found
    arrive:  float | None    # s, to its last crossing of the far slew threshold
    late:    float           # V
    top:     float
    bottom:  float
    passed:  bool            # the deck's verdict


def read_runs(results: dict, runs: int, where: str) -> list[Figures]:
    found = []
    for run in range(runs):
        values = {name: results.get(f"{name}_{run}") for name in FIGURES}
        if any(value is None for value in values.values()):
            raise FanloadError(f"{where}: run {run} printed no {', '.join(n for n, v in values.items() if v is None)}")
        for name in ("late", "top", "bottom"):
            if values[name] >= NEVER:
                raise FanloadError(f"{where}: run {run} found no {name} figure")
        if values["pass"] not in (0.0, 1.0):
            raise FanloadError(f"{where}: run {run} gave the verdict {values['pass']!r}, not 0 or 1")
        delay, arrive = (value if value < NEVER / 2 else None for value in (values["delay"], values["arrive"]))
        found.append(Figures(values["offset"], delay, arrive, values["late"], values["top"], values["bottom"],
                             values["pass"] == 1.0))
    return found


def margins(kind: str, figures: Figures, reference: Figures | None, stored: float, vdd: float) -> list[float]:
    """Each pass condition as limit less figure, relative to the limit; all must be at least zero to pass."""
    found = [(LATE_BAND * vdd - abs(figures.late - stored)) / (LATE_BAND * vdd)]
    if kind == "hold":
        for value in (figures.top, figures.bottom):
            found.append((HOLD_BAND * vdd - abs(value - stored)) / (HOLD_BAND * vdd))
        return found
    for name in ("delay", "arrive"):
        value, far = getattr(figures, name), None if reference is None else getattr(reference, name)
        found.append(-1.0 if value is None or far is None else (DEGRADE * far - value) / (DEGRADE * far))
    return found


def describe(kind: str, figures: Figures, reference: Figures | None, stored: float, vdd: float) -> str:
    """The run's figures against each pass condition, in words."""
    parts = ["stored" if abs(figures.late - stored) <= LATE_BAND * vdd else "not stored"]
    if kind == "hold":
        moved = max(abs(figures.top - stored), abs(figures.bottom - stored)) / vdd
        parts.append(f"Q moved {moved:.0%} of the swing".replace("%", " %"))
        return ", ".join(parts)
    for name, word in (("delay", "delay"), ("arrive", "arrival")):
        value, far = getattr(figures, name), None if reference is None else getattr(reference, name)
        parts.append(f"no {word}" if value is None or not far else f"{word} {(value / far - 1) * 100:+.1f} %")
    return ", ".join(parts)


def passes(kind: str, figures: Figures, reference: Figures | None, stored: float, vdd: float) -> bool:
    return all(margin >= 0 for margin in margins(kind, figures, reference, stored, vdd))


def check_verdicts(search: Search, runs: list[Figures], stored: float, vdd: float, where: str) -> None:
    """fanload's own verdict on every run against the deck's, except right at a limit."""
    reference = runs[0]
    for number, figures in enumerate(runs):
        mine = passes(search.kind, figures, reference, stored, vdd)
        near = any(abs(margin) < JUDGE_SLACK for margin in margins(search.kind, figures, reference, stored, vdd))
        if mine != figures.passed and not near:
            raise FanloadError(f"{where}: run {number} at {figures.offset * 1e12:.2f} ps "
                               f"{'passes' if mine else 'fails'} by fanload's judgement but the deck says otherwise")


# ------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Found:
    search:     Search
    value:      float       # s, least passing offset found
    low:        float       # s, greatest failing offset found
    resolution: float       # s
    reference:  Figures        # the far run
    runs:       list[Figures]

    @property
    def ns(self) -> float:
        return round(self.value * 1e9, DIGITS)


def bisection_run(job: ch.Job, search: Search, load: float) -> tuple[ngspice.Run, Plan]:
    found = plan(job, search, load)
    runs = STEPS + 2
    text = deck.render("constraint.sp", job.corner, job.cell, {
        **found.fields, "low": f"{found.low:.6e}", "runs": runs})
    point = f"{search.related:g}" + ("" if search.constrained is None else f"_{search.constrained:g}")
    name = f"{job.corner.name}/{job.cell.name}/constraint_{search.arc.timing_type}_{search.arc.pin}_{search.edge}_{point}"
    expects = [f"{figure}_{run}" for run in range(runs) for figure in FIGURES]
    return ngspice.Run(name=name, deck=text, expects=expects), found


def bisected(search: Search, bracket: Plan, runs: list[Figures], vdd: float, where: str) -> Found:
    """The bracket's two ends checked, then every step followed as the deck took it."""
    if len(runs) != STEPS + 2:
        raise FanloadError(f"{where}: {len(runs)} runs, expected {STEPS + 2}")
    ends = (runs[0].passed, runs[1].passed)
    if ends != (True, False):
        state = "both pass" if all(ends) else "both fail" if not any(ends) else "are the wrong way round"
        raise FanloadError(f"{where}: the bracket's ends at {bracket.high * 1e12:.1f} ps and "
                           f"{bracket.low * 1e12:.1f} ps {state}; no value is taken")
    check_verdicts(search, runs, bracket.stored, vdd, where)
    return followed(search, runs, 2, bracket.low, bracket.high, where)


def followed(search: Search, runs: list[Figures], first: int, low: float, high: float, where: str) -> Found:
    """The bracket low..high narrowed by every run from the first step on, each of which must lie at the middle
    of the bracket left by the runs before it."""
    for number, figures in enumerate(runs[first:], start=first):
        middle = (low + high) / 2
        if abs(figures.offset - middle) > 1e-5 * abs(middle) + 1e-16:
            raise FanloadError(f"{where}: run {number} was at {figures.offset:.6e} s, not the midpoint {middle:.6e} s")
        if figures.passed:
            high = middle
        else:
            low = middle
    return Found(search, high, low, high - low, runs[0], runs)


@dataclass(frozen=True)
class Narrow:
    low:   float       # s, the predicted bracket as the deck holds it
    high:  float
    steps: int

    @property
    def runs(self) -> int:
        return 3 + self.steps


def narrow_bracket(bracket: Plan, low: float, high: float) -> Narrow | None:
    """The predicted bracket inside the full one, with the steps that narrow it to NARROW_LAST; None when nothing
    of it lies inside."""
    low, high = float(f"{max(low, bracket.low):.6e}"), float(f"{min(high, bracket.high):.6e}")
    if not high > low:
        return None
    return Narrow(low, high, max(1, math.ceil(math.log2((high - low) / NARROW_LAST))))


def narrow_run(job: ch.Job, search: Search, load: float, low: float,
               high: float) -> tuple[ngspice.Run, Plan, Narrow] | None:
    """A far run for the reference, then a bisection inside low..high (s); None when the bracket lies outside the
    full one."""
    bracket = plan(job, search, load)
    narrow = narrow_bracket(bracket, low, high)
    if narrow is None:
        return None
    text = deck.render("constraint_narrow.sp", job.corner, job.cell, {
        **bracket.fields, "far": f"{bracket.high:.6e}", "low": f"{narrow.low:.6e}", "high": f"{narrow.high:.6e}",
        "runs": narrow.runs})
    point = f"{search.related:g}" + ("" if search.constrained is None else f"_{search.constrained:g}")
    name = (f"{job.corner.name}/{job.cell.name}/constraint_{search.arc.timing_type}_{search.arc.pin}_{search.edge}"
            f"_{point}_narrow")
    expects = [f"{figure}_{run}" for run in range(narrow.runs) for figure in FIGURES]
    return ngspice.Run(name=name, deck=text, expects=expects, may_miss=expects[3 * len(FIGURES):]), bracket, narrow


def narrowed(search: Search, bracket: Plan, narrow: Narrow, results: dict, vdd: float, where: str) -> Found | None:
    """The value inside the predicted bracket, or None when the bracket's ends do not hold it."""
    runs = read_runs(results, 3, where)
    if not runs[0].passed:
        raise FanloadError(f"{where}: the far run at {bracket.high * 1e12:.1f} ps fails; no value is taken")
    if (runs[1].passed, runs[2].passed) != (True, False):
        check_verdicts(search, runs, bracket.stored, vdd, where)
        return None
    runs = read_runs(results, narrow.runs, where)
    check_verdicts(search, runs, bracket.stored, vdd, where)
    return followed(search, runs, 3, narrow.low, narrow.high, where)


def constraint_load(view: CellView, grid) -> float:
    """Load on the latch output while a constraint is measured: the least load of its delay index, pF."""
    output = latch_output(view)
    loads = [axes.index_2[0] for (pin, _), axes in grid.delay.items() if pin == output and axes.index_2]
    if not loads:
        raise FanloadError(f"{view.cell}: the shipped file has no delay index of {output} to take a load from")
    return min(loads)


def read(job: ch.Job, prepared: list[tuple[ngspice.Run, Plan, Search]], results: list[dict]) -> list[Found]:
    found = []
    for (run, bracket, search), result in zip(prepared, results, strict=True):
        where = f"{job.cell.name} {search.label} (deck {run.name})"
        found.append(bisected(search, bracket, read_runs(result, STEPS + 2, where), job.conds.vdd, where))
    return found


class Bisections:
    """Found values by cell and search; a search already found is not run again. A search given a bracket is
    bisected inside it first, and in full only where the bracket does not hold its value."""

    def __init__(self, jobs: int | None = None):
        self.jobs = jobs
        self.known: dict[tuple, Found] = {}
        self.counts = {"full": 0, "narrow": 0, "again": 0}

    def prepare(self, pairs: list[tuple[TableSet, Search]]) -> list[tuple[ch.Job, ngspice.Run, Plan, Search]]:
        """Full bisection decks of the searches not yet found, each once."""
        return [(item.job, *bisection_run(item.job, search, item.load), search) for item, search in self.unknown(pairs)]

    def take(self, planned: list[tuple[ch.Job, ngspice.Run, Plan, Search]], results: list[dict]) -> None:
        for (job, run, bracket, search), result in zip(planned, results, strict=True):
            self.known[(job.cell.name, search.key)] = read(job, [(run, bracket, search)], [result])[0]
        self.counts["full"] += len(planned)

    def unknown(self, pairs: list[tuple[TableSet, Search]]) -> list[tuple[TableSet, Search]]:
        found, seen = [], set()
        for item, search in pairs:
            key = (item.job.cell.name, search.key)
            if key not in self.known and key not in seen:
                seen.add(key)
                found.append((item, search))
        return found

    def measure(self, pairs: list[tuple[TableSet, Search]], phase: str = "constraints",
                brackets: dict | None = None) -> None:
        """Every search not yet found; brackets are in ns, by cell and search key."""
        brackets = brackets or {}
        full, narrow = [], []
        for item, search in self.unknown(pairs):
            span = brackets.get((item.job.cell.name, search.key))
            planned = None if span is None else narrow_run(item.job, search, item.load, span[0] * 1e-9,
                                                           span[1] * 1e-9)
            if planned is None:
                full.append((item.job, *bisection_run(item.job, search, item.load), search))
            else:
                narrow.append((item, *planned, search))
        results = ngspice.run([run for _, run, _, _ in full] + [run for _, run, _, _, _ in narrow],
                              jobs=self.jobs, phase=phase)
        self.take(full, results[:len(full)])

        again = []
        for (item, run, bracket, span, search), result in zip(narrow, results[len(full):], strict=True):
            where = f"{item.job.cell.name} {search.label} (deck {run.name})"
            found = narrowed(search, bracket, span, result, item.job.conds.vdd, where)
            self.counts["narrow"] += 1
            if found is None:
                again.append((item.job, *bisection_run(item.job, search, item.load), search))
            else:
                self.known[(item.job.cell.name, search.key)] = found
        if again:
            self.counts["again"] += len(again)
            self.take(again, ngspice.run([run for _, run, _, _ in again], jobs=self.jobs, phase=phase))


def tables(sets: list[TableSet], found: dict) -> list[ConstraintTables]:
    """Constraint tables of every arc of the sets, each on its own indices."""
    result: dict[int, ConstraintTables] = {}
    for item in sets:
        entry = result.setdefault(id(item.arc), ConstraintTables(item.arc))
        if getattr(entry, item.table) is not None:
            raise FanloadError(f"{item.job.cell.name}: {item.label} is given twice")
        setattr(entry, item.table, table(item, found))
    return list(result.values())


# ------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    found:      Found
    runs:       list[Figures]       # the far reference first, then the offsets in order
    verdicts:   list[bool]          # fanload's own, one per offset
    first_pass: float | None        # s, least offset above which every offset passes
    spacing:    float

    @property
    def error(self) -> float | None:
        return None if self.first_pass is None else self.first_pass - self.found.value

    @property
    def ok(self) -> bool:
        """One clean turn, its first passing offset no further below the value than the bisection's last bracket
        and no further above than that bracket or the sweep's spacing, the wider."""
        limit = max(self.found.resolution, self.spacing)
        return self.error is not None and -self.found.resolution <= self.error <= limit


def offsets_run(job: ch.Job, search: Search, load: float, first: float, spacing: float, count: int,
                purpose: str) -> tuple[ngspice.Run, Plan]:
    """A far reference run, then count offsets spaced evenly from first, each judged by fanload alone."""
    bracket = plan(job, search, load)
    text = deck.render("constraint_sweep.sp", job.corner, job.cell, {
        **bracket.fields, "runs": count + 1, "first": f"{first:.9e}", "spacing": f"{spacing:.9e}"})
    point = f"{search.related:g}" + ("" if search.constrained is None else f"_{search.constrained:g}")
    name = f"{job.corner.name}/{job.cell.name}/{purpose}_{search.arc.timing_type}_{search.edge}_{point}"
    expects = [f"{figure}_{run}" for run in range(count + 1) for figure in FIGURES]
    return ngspice.Run(name=name, deck=text, expects=expects), bracket


def judged(search: Search, bracket: Plan, results: dict, count: int, vdd: float,
           where: str) -> tuple[list[Figures], list[bool]]:
    """Figures of every run and fanload's verdict on each offset; the far reference must pass."""
    runs = read_runs(results, count + 1, where)
    reference = runs[0]
    if not passes(search.kind, runs[0], reference, bracket.stored, vdd):
        raise FanloadError(f"{where}: the far reference run fails")
    return runs, [passes(search.kind, figures, reference, bracket.stored, vdd) for figures in runs[1:]]


def sweep_run(job: ch.Job, found: Found, load: float) -> tuple[ngspice.Run, Plan, float]:
    """Fine offsets a quarter of the last bracket apart, centred on the value."""
    spacing = found.resolution * SWEEP_SHARE
    first = found.value - spacing * (SWEEP_POINTS // 2)
    run, bracket = offsets_run(job, found.search, load, first, spacing, SWEEP_POINTS, "sweep")
    return run, bracket, spacing


def coarse_run(job: ch.Job, found: Found, load: float) -> tuple[ngspice.Run, Plan, float]:
    """Offsets spread evenly over the whole bracket, which must turn from fail to pass once."""
    bracket = plan(job, found.search, load)
    spacing = (bracket.high - bracket.low) / (SWEEP_POINTS - 1)
    run, bracket = offsets_run(job, found.search, load, bracket.low, spacing, SWEEP_POINTS, "coarse")
    return run, bracket, spacing


def first_passing(offsets: list[float], verdicts: list[bool]) -> float | None:
    """Least passing offset with every offset above it passing and every one below failing; None otherwise."""
    if len(offsets) != len(verdicts) or not offsets:
        raise FanloadError(f"{len(offsets)} offsets and {len(verdicts)} verdicts")
    ordered = sorted(zip(offsets, verdicts))
    flags = [verdict for _, verdict in ordered]
    if True not in flags or False not in flags:
        return None
    start = flags.index(True)
    if not all(flags[start:]) or any(flags[:start]):
        return None
    return ordered[start][0]


def swept(found: Found, bracket: Plan, spacing: float, results: dict, vdd: float, where: str) -> Sweep:
    runs, verdicts = judged(found.search, bracket, results, SWEEP_POINTS, vdd, where)
    return Sweep(found, runs, verdicts, first_passing([f.offset for f in runs[1:]], verdicts), spacing)
