# ------------------------------------------------------------------------
# confirm.py  Discovered arcs and non-arcs proved in ngspice
# ------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import itertools
from dataclasses import dataclass, field

from . import characterize as ch
from . import constraint, deck, kit, ngspice
from .characterize import latch_enable
from .discover import STATE
from .model import Arc, CellView, FanloadError, vector_key
from .report import columns, list_table, literal

WEAK_PULL     = 1e6       # ohm, external source on a three-state output
OUTSIDE       = 10e-12    # s, data this far outside a found setup or hold, or a pulse this much wider, is stored
INSIDE        = 20e-12    # s, and this far inside it is not
RAIL_BAND     = ch.RAIL_BAND
RERUNS        = ch.RERUNS
Z             = "Z"

EDGE_ARCS     = {"rising_edge": "rise", "falling_edge": "fall"}
THREE_STATE   = ("three_state_enable", "three_state_disable")


# ------------------------------------------------------------------------
# Runs planned from the view
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    kind:    str                # arc, non-arc, capture or hold
    output:  str
    pin:     str                # input that moves; the enable for a capture, empty for a hold
    edge:    str                # rise or fall of that input, empty for a hold
    side:    tuple              # ((name, value), ...) of the other inputs, and IQ for a latch
    start:   int | str          # output level where judging starts: 0, 1 or Z
    end:     int | str          # output level after the edge
    phases:  tuple              # input vector of each phase, ((name, value), ...)
    weak:    int | None = None  # level of the weak source on a three-state output
    arc:     str = ""           # arc of the view that covers the run
    judged:  int = -1           # phase whose start begins the judged window; -1 is the last
    conflict: str = ""          # arc of the view that claims a toggle its truth table lacks

    @property
    def label(self) -> str:
        side = " ".join(f"{name}={value}" for name, value in self.side) or "none"
        if self.kind == "hold":
            return f"{self.output} held at {side}, source {self.weak}"
        if self.kind == "capture":
            return f"{self.pin} {self.edge} storing {side}, then {_data_moves(self)}"
        return f"{self.pin} {self.edge} under {side}"

    @property
    def judged_phase(self) -> int:
        return len(self.phases) - 1 if self.judged < 0 else self.judged


def _data_moves(step: Step) -> str:
    first, second = dict(step.phases[step.judged]), dict(step.phases[step.judged + 1])
    moved = [f"{name}={value}" for name, value in second.items() if first[name] != value]
    return " ".join(moved) or "nothing"


def plan(view: CellView) -> list[Step]:
    """Every run of a cell, from its discovered arcs and truth table alone."""
    steps = []
    for output in view.outputs:
        if view.latch:
            steps += _latch_steps(view, output)
        else:
            steps += _steps(view, output)
        if view.pins[output].three_state:
            steps += _hold_steps(view, output)
    return steps


def _steps(view: CellView, output: str) -> list[Step]:
    table = view.truth[output]
    steps = []
    for pin in view.inputs:
        others = [name for name in view.inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            for edge in ("rise", "fall"):
                before = _ordered(view, {**side, pin: 0 if edge == "rise" else 1})
                after = {**before, pin: 1 - before[pin]}
                start, end = table[vector_key(before)], table[vector_key(after)]
                steps += _step(view, output, pin, edge, side, start, end, (before, after))
    return steps


def _latch_steps(view: CellView, output: str) -> list[Step]:
    latch = view.latch
    enable, opened = latch_enable(view)
    data = latch.data_in
    steps = []
    for pin in view.inputs:
        others = [name for name in view.inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            for state in (0, 1):
                for edge in ("rise", "fall"):
                    before = _ordered(view, {**side, pin: 0 if edge == "rise" else 1})
                    after = {**before, pin: 1 - before[pin]}

                    # While transparent the stored value is the data input, so the other value cannot exist.
                    if before[enable] == opened and before[data] != state:
                        continue
                    stored = after[data] if after[enable] == opened else state
                    start = latch_level(view, output, before, state)
                    end = latch_level(view, output, after, stored)

                    # Store the state with the latch open, close it if the run needs, then set the side.
                    preset = {**before, enable: opened, data: state}
                    closed = {**preset, enable: before[enable]}
                    phases = (preset, closed, before, after)
                    steps += _step(view, output, pin, edge, {**side, STATE: state}, start, end, phases)

    # Capture: the value at the closing edge stays after the data moves.
    others = [name for name in view.inputs if name not in (enable, data)]
    closing = "fall" if opened == 1 else "rise"
    for value in (0, 1):
        preset = _ordered(view, {**{name: 0 for name in others}, enable: opened, data: value})
        closed = {**preset, enable: 1 - opened}
        moved = {**closed, data: 1 - value}
        level = latch_level(view, output, closed, value)
        if latch_level(view, output, moved, value) != level:
            raise FanloadError(f"{view.cell}: {output} does not hold the stored value while the latch is closed, "
                               f"so capture cannot be judged on it")
        steps.append(Step("capture", output, enable, closing, ((STATE, value),), level, level,
                          _frozen((preset, closed, moved, moved)), judged=1))
    return steps


def _step(view: CellView, output: str, pin: str, edge: str, side: dict, start, end, phases) -> list[Step]:
    arcs = covering(view, output, pin, edge, side)
    names = ", ".join(_arc_name(arc) for arc in arcs)
    conflict, levels = "", None
    if len(arcs) > 1:
        conflict = f"several arcs cover this run ({names})"
    elif arcs:
        levels = arc_levels(arcs[0], edge, start, end)
        if levels is None:
            conflict = (f"arc {names} claims a toggle here, but the truth table gives {start} before the edge "
                        f"and {end} after it")

    # A run that no arc covers, or whose arc conflicts with the truth table, must hold its level.
    if levels is None:
        step = Step("non-arc", output, pin, edge, tuple(side.items()), start, start, _frozen(phases),
                    arc=names, conflict=conflict)
    else:
        step = Step("arc", output, pin, edge, tuple(side.items()), *levels, _frozen(phases), arc=names)
    if not view.pins[output].three_state:
        return [step]
    if step.start == Z and step.end == Z:
        return [dataclasses.replace(step, weak=weak) for weak in (0, 1)]
    driven = [level for level in (step.start, step.end) if level != Z]
    return [dataclasses.replace(step, weak=1 - driven[0])]


def _hold_steps(view: CellView, output: str) -> list[Step]:
    steps = []
    for values in itertools.product((0, 1), repeat=len(view.inputs)):
        vector = dict(zip(view.inputs, values))
        level = view.truth[output][vector_key(vector)]
        phases = (vector, vector)
        for weak in (0, 1):
            steps.append(Step("hold", output, "", "", tuple(vector.items()), level, level, _frozen(phases), weak,
                              judged=0))
    return steps


def _ordered(view: CellView, vector: dict[str, int]) -> dict[str, int]:
    return {name: vector[name] for name in view.inputs}


def _frozen(phases) -> tuple:
    return tuple(tuple(phase.items()) for phase in phases)


def _arc_name(arc: Arc) -> str:
    return f"{arc.related_pin}->{arc.pin} {arc.timing_type} {arc.timing_sense}".strip()


# ------------------------------------------------------------------------
# Arcs and levels
# ------------------------------------------------------------------------

def latch_level(view: CellView, output: str, vector: dict[str, int], state: int):
    return view.truth[output][vector_key({**_ordered(view, vector), STATE: state})]


def covering(view: CellView, output: str, pin: str, edge: str, side: dict) -> list[Arc]:
    found = []
    for arc in view.arcs:
        if arc.pin != output or arc.related_pin != pin or not arc.timing_sense:
            continue
        if arc.timing_type in EDGE_ARCS:
            edges = {EDGE_ARCS[arc.timing_type]}
        elif arc.timing_type in THREE_STATE:
            edges = {"rise" if arc.timing_sense == "positive_unate" else "fall"}
        elif arc.timing_type == "combinational":
            edges = {"rise", "fall"}
        else:
            continue
        if edge in edges and _matches(arc, side):
            found.append(arc)
    return found


def _matches(arc: Arc, side: dict) -> bool:
    if not arc.vectors:
        return True
    return any(all(side.get(name) == value for name, value in vector.items()) for vector in arc.vectors)


def arc_levels(arc: Arc, edge: str, start, end) -> tuple | None:
    """Output levels before and after the edge that the arc claims; None where the truth table disagrees."""
    rising = edge == "rise"
    if arc.timing_type == "combinational" and arc.timing_sense == "positive_unate":
        return (0, 1) if rising else (1, 0)
    if arc.timing_type == "combinational" and arc.timing_sense == "negative_unate":
        return (1, 0) if rising else (0, 1)
    if arc.timing_type == "three_state_enable":
        good = start == Z and end in (0, 1)
    elif arc.timing_type == "three_state_disable":
        good = start in (0, 1) and end == Z
    else:
        good = start in (0, 1) and end in (0, 1) and start != end
    return (start, end) if good else None


# ------------------------------------------------------------------------
# Point and deck
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    transition: float     # ns
    load:       float     # pF
    origin:     str       # where the values came from


def middle_point(corner_name: str, view: CellView) -> Point:
    """Middle index values of the cell's first delay table in the shipped file."""
    from . import liberty

    try:
        found = liberty.grid(corner_name, view.cell)
    except FanloadError as error:
        raise FanloadError(f"{error}; give --transition and --load for a cell outside the shipped file") from None
    keys = [(arc.pin, arc.related_pin) for arc in view.arcs if (arc.pin, arc.related_pin) in found.delay]
    if not keys:
        raise FanloadError(f"{view.cell}: the shipped file has no delay table to take the middle point from; "
                           f"give --transition and --load")
    axes = found.delay[keys[0]]
    if not axes.index_2:
        raise FanloadError(f"{view.cell}: the delay table of {keys[0][1]}->{keys[0][0]} has no load index")
    middle_1, middle_2 = axes.index_1[len(axes.index_1) // 2], axes.index_2[len(axes.index_2) // 2]
    return Point(middle_1, middle_2, f"middle index values of {keys[0][1]}->{keys[0][0]} in the shipped file")


@dataclass
class Job(ch.Job):
    point:      Point


@dataclass(frozen=True)
class Timing:
    tp:     float       # phase length, s
    tjudge: float       # start of the judged window
    tlate:  float       # late sample
    tstop:  float
    step:   float


def timing(job: Job, step: Step, stretch: int) -> Timing:
    vdd = job.conds.vdd
    ramp = job.conds.ramp(job.point.transition)
    if Z in (step.start, step.end) and step.kind != "hold":
        resistance = WEAK_PULL
    else:
        resistance = max(ch.output_resistance(job.cell, step.output, edge, job.on_current, vdd)
                         for edge in ("rise", "fall"))
    settle = ch.SETTLE_RC * resistance * (job.point.load * 1e-12 + ch.SELF_LOAD) + ch.INTERNAL_DELAY
    tp = (ramp + settle) * (2 ** stretch)
    phases = len(step.phases)
    tstop = phases * tp
    return Timing(tp, step.judged_phase * tp, tstop * ch.LATE, tstop, ch.largest_step(ramp, settle))


def crossing_name(step: Step) -> str:
    return "delay" if step.kind == "arc" else "cross"


def expected_missing(step: Step, i: int) -> list[str]:
    """Measurements that the run expects to be missing: the crossing of an output that must stay."""
    return [] if step.kind == "arc" else [f"cross_{i}"]


def volts(level, weak: int | None, vdd: float) -> float:
    if level == Z:
        if weak is None:
            raise FanloadError("a floating output needs a weak source level")
        return weak * vdd
    return level * vdd


def direction(step: Step, vdd: float) -> str:
    first, last = volts(step.start, step.weak, vdd), volts(step.end, step.weak, vdd)
    return "rise" if last > first else "fall"


def confirm_run(job: Job, steps: list[Step], stretch: int = 0) -> ngspice.Run:
    vdd = job.conds.vdd
    view = job.view
    phases = {len(step.phases) for step in steps}
    if len(phases) != 1:
        raise FanloadError(f"{view.cell}: runs of one deck must have the same number of phases")
    count = phases.pop()
    run_template = deck.template("confirm_run.sp")
    mid_in, mid_out = job.conds.input_mid * vdd, job.conds.output_mid * vdd
    three_state = [name for name in view.outputs if view.pins[name].three_state]

    blocks, expects = [], []
    for i, step in enumerate(steps):
        times = timing(job, step, stretch)
        alters = []
        for phase, vector in enumerate(step.phases):
            alters += [f"alterparam l_{name}_{phase}={vdd * value:g}" for name, value in vector]
        for name in three_state:
            alters.append(f"alterparam w_{name}={vdd * (step.weak or 0):g}")

        if step.kind == "arc":
            crossing = (f"meas tran delay_{i} trig v({step.pin}) val={mid_in:.6g} {step.edge}=1 td={times.tjudge:.6e} "
                        f"targ v({step.output}) val={mid_out:.6g} {direction(step, vdd)}=1 td={times.tjudge:.6e}")
        else:
            crossing = f"meas tran cross_{i} when v({step.output})={mid_out:.6g} cross=1 td={times.tjudge:.6e}"
        blocks.append(run_template.substitute(
            i=i, label=f"{step.kind}, {step.output}, {step.label}",
            missing=" ".join(expected_missing(step, i)) or "none",
            tp=f"{times.tp:.6e}", alters="\n".join(alters), output=step.output,
            tstep=f"{times.step:.6e}", tstop=f"{times.tstop:.6e}", tmax=f"{times.step:.6e}",
            tjudge=f"{times.tjudge:.6e}", tlate=f"{times.tlate:.6e}",
            crossing=crossing, crossname=crossing_name(step)))
        expects += [f"{name}_{i}" for name in ("vbegin", "vmin", "vmax", "vend", crossing_name(step))]

    inputs, levels = [], []
    for name in view.inputs:
        points = [f"0 'l_{name}_0'"]
        for phase in range(1, count):
            points.append(f"'{phase}*tp' 'l_{name}_{phase - 1}' '{phase}*tp+ramp' 'l_{name}_{phase}'")
        inputs.append(f"V{name:<8} {name:<8} 0 pwl({' '.join(points)})")
        levels += [f"l_{name}_{phase}=0" for phase in range(count)]
    loads = [f"Cload_{name} {name} 0 {job.point.load * 1e-12:.6e}" for name in view.outputs]
    for name in three_state:
        loads.append(f"Rweak_{name} {name} weak_{name} {WEAK_PULL:g}")
        loads.append(f"Vweak_{name} weak_{name} 0 'w_{name}'")
        levels.append(f"w_{name}=0")

    text = deck.render("confirm.sp", job.corner, job.cell, {
        "cellname": job.cell.name, "transition": f"{job.point.transition:g}", "load": f"{job.point.load:g}",
        "supplies": ch.sources(view, vdd, {}), "ramp": f"{job.conds.ramp(job.point.transition):.6e}",
        "levels": " ".join(levels), "inputs": "\n".join(inputs), "ports": " ".join(job.cell.ports),
        "loads": "\n".join(loads), "runs": "\n".join(blocks),
    })
    # Every crossing may be missing for ngspice; which absence is a finding is judged per run.
    may_miss = [f"{crossing_name(step)}_{i}" for i, step in enumerate(steps)]
    name = f"{job.corner.name}/{job.cell.name}/confirm_{len(steps)}_{stretch}"
    return ngspice.Run(name=name, deck=text, expects=expects, may_miss=may_miss)


# ------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------

@dataclass
class Verdict:
    step:      Step
    confirmed: bool
    measured:  str
    finding:   str = ""
    delay:     float | None = None      # ns, arc runs
    again:     bool = False             # moved the right way but not settled; run longer


def near(voltage: float, target: float, vdd: float) -> bool:
    return abs(voltage - target) <= RAIL_BAND * vdd


def judge(step: Step, results: dict, i: int, vdd: float, tjudge: float) -> Verdict:
    values = {}
    for name in ("vbegin", "vmin", "vmax", "vend"):
        value = results.get(f"{name}_{i}")
        if not isinstance(value, (int, float)):
            raise FanloadError(f"run {i} ({step.label}) has no {name}")
        values[name] = float(value)
    first, last = volts(step.start, step.weak, vdd), volts(step.end, step.weak, vdd)
    begin, low, high, end = values["vbegin"], values["vmin"], values["vmax"], values["vend"]
    crossing = results.get(f"{crossing_name(step)}_{i}")
    out = step.output

    if step.kind == "arc":
        measured = f"{begin:.2f} V to {end:.2f} V"
        if crossing is not None and Z in (step.start, step.end):
            measured = f"threshold {crossing * 1e9:.4f} ns after the input through the source, " + measured
        elif crossing is not None:
            measured = f"delay {crossing * 1e9:.4f} ns, " + measured
        if not near(begin, first, vdd):
            return Verdict(step, False, measured, f"{out} is at {begin:.3f} V at the edge, expected {first:.2f} V")
        if crossing is None:
            # An output that has left its start rail is slow, not stuck, and is run again longer.
            return Verdict(step, False, measured, f"{out} never crosses {'up' if last > first else 'down'} "
                                                  f"through the output threshold after the edge",
                           again=not near(end, first, vdd))
        if not near(end, last, vdd):
            return Verdict(step, False, measured, f"{out} is at {end:.3f} V late, expected {last:.2f} V",
                           delay=crossing * 1e9, again=True)
        return Verdict(step, True, measured, delay=crossing * 1e9)

    measured = f"{begin:.2f} V, {low:.2f} to {high:.2f} V, {end:.2f} V late"
    if crossing is not None:
        finding = (f"{out} crosses the output threshold {(crossing - tjudge) * 1e9:.4f} ns after the edge, "
                   f"a toggle not discovered")
        return Verdict(step, False, measured, f"{step.conflict}; {finding}" if step.conflict else finding)

    # A floating output couples to its inputs through the driver's capacitance, so only its
    # level at the edge and late are held to the band.
    levels = (begin, end) if step.start == Z else (begin, low, high, end)
    worst = max(levels, key=lambda voltage: abs(voltage - first))
    if not near(worst, first, vdd):
        finding = f"{out} reaches {worst:.3f} V, more than {RAIL_BAND:.0%} of the supply from {first:.2f} V"
        return Verdict(step, False, measured, f"{step.conflict}; {finding}" if step.conflict else finding)
    if step.conflict:
        return Verdict(step, False, measured, f"{step.conflict}; {out} holds")
    return Verdict(step, True, measured)


# ------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------

@dataclass
class ConstraintCheck:
    found:   constraint.Found
    outside: constraint.Figures     # the run just outside the found value
    inside:  constraint.Figures     # the run well inside it
    stored:  tuple[bool, bool]      # fanload's verdict on each, outside first
    texts:   tuple[str, str]        # each run against the pass conditions, outside first

    @property
    def confirmed(self) -> bool:
        return self.stored == (True, False)

    @property
    def finding(self) -> str:
        wrong = []
        if not self.stored[0]:
            wrong.append(f"fails {OUTSIDE * 1e12:g} ps outside")
        if self.stored[1]:
            wrong.append(f"passes {INSIDE * 1e12:g} ps inside")
        return " and ".join(wrong)


@dataclass
class CellConfirm:
    job:      Job
    verdicts: list[Verdict] = field(default_factory=list)
    constraints: list[ConstraintCheck] = field(default_factory=list)

    @property
    def findings(self) -> list[str]:
        found = [f"{self.job.cell.name}: {v.step.kind} run {v.step.output}, {v.step.label}: {v.finding}"
                 for v in self.verdicts if not v.confirmed]
        found += [f"{self.job.cell.name}: constraint run {check.found.search.label}: {check.finding}"
                  for check in self.constraints if not check.confirmed]
        return found

    def count(self, kinds: tuple[str, ...], confirmed: bool | None = None) -> int:
        return sum(1 for v in self.verdicts if v.step.kind in kinds
                   and (confirmed is None or v.confirmed == confirmed))


def confirm(jobs: list[Job], workers: int | None = None) -> list[CellConfirm]:
    """Every planned run of every cell, rerun longer where an arc had not settled."""
    outcomes = [CellConfirm(job) for job in jobs]
    plans = [plan(job.view) for job in jobs]
    found: list[dict[Step, Verdict]] = [{} for _ in jobs]
    pending = [(index, steps) for index, steps in enumerate(plans) if steps]

    for stretch in range(RERUNS + 1):
        if not pending:
            break
        runs = [confirm_run(jobs[index], steps, stretch) for index, steps in pending]
        results = ngspice.run(runs, jobs=workers, phase="confirm")
        again = []
        for (index, steps), outcome in zip(pending, results):
            job = jobs[index]
            longer = []
            for i, step in enumerate(steps):
                verdict = judge(step, outcome, i, job.conds.vdd, timing(job, step, stretch).tjudge)
                found[index][step] = verdict
                if verdict.again and stretch < RERUNS:
                    longer.append(step)
            if longer:
                again.append((index, longer))
        pending = again

    for outcome, steps, verdicts in zip(outcomes, plans, found):
        outcome.verdicts = [verdicts[step] for step in steps]
    constraint_checks([outcome for outcome in outcomes if outcome.job.view.latch], workers)
    return outcomes


# ------------------------------------------------------------------------
# Constraint runs of a latch
# ------------------------------------------------------------------------

def chosen_searches(job: ch.Job, grid) -> list[constraint.Search]:
    """Every constraint kind and edge at the first and the middle values of the kit's constraint indices."""
    chosen = []
    for search in constraint.searches(job, grid):
        axes = grid.constraint[(search.arc.pin, search.arc.related_pin, search.arc.timing_type)]
        for position in (0, len(axes.index_1) // 2):
            first = ch.index(axes.index_1)[position]
            second = ch.index(axes.index_2)[position] if axes.index_2 else None
            if search.related == first and search.constrained == second:
                chosen.append(search)
    return chosen


def constraint_checks(outcomes: list[CellConfirm], workers: int | None = None) -> None:
    """Each constraint found by its bisection, then the data moved just outside it and well inside it."""
    searches = []
    for outcome in outcomes:
        job = outcome.job
        grid = _grid(job)
        load = constraint.constraint_load(job.view, grid)
        for search in chosen_searches(job, grid):
            run, bracket = constraint.bisection_run(job, search, load)
            searches.append((outcome, search, load, run, bracket))
    results = ngspice.run([item[3] for item in searches], jobs=workers, phase="confirm constraints")

    checks = []
    for (outcome, search, load, run, bracket), result in zip(searches, results):
        where = f"{outcome.job.cell.name} {search.label} (deck {run.name})"
        runs = constraint.read_runs(result, constraint.STEPS + 2, where)
        found = constraint.bisected(search, bracket, runs, outcome.job.conds.vdd, where)
        check = constraint.offsets_run(outcome.job, search, load, found.value - INSIDE, INSIDE + OUTSIDE, 2,
                                       "confirm")
        checks.append((outcome, found) + check)
    results = ngspice.run([item[2] for item in checks], jobs=workers, phase="confirm constraints")

    for (outcome, found, run, bracket), result in zip(checks, results):
        where = f"{outcome.job.cell.name} {found.search.label} (deck {run.name})"
        vdd = outcome.job.conds.vdd
        runs, verdicts = constraint.judged(found.search, bracket, result, 2, vdd, where)
        texts = tuple(constraint.describe(found.search.kind, figures, runs[0], bracket.stored, vdd)
                      for figures in (runs[2], runs[1]))
        outcome.constraints.append(ConstraintCheck(found, runs[2], runs[1], (verdicts[1], verdicts[0]), texts))


# ------------------------------------------------------------------------
# Arcs of the view and their runs
# ------------------------------------------------------------------------

def arc_outcomes(outcome: CellConfirm) -> list[tuple[str, int, int]]:
    """Each timing arc of the view with its runs and the runs confirmed."""
    rows = []
    for arc in outcome.job.view.arcs:
        if not arc.timing_sense:
            continue
        name = _arc_name(arc)
        runs = [v for v in outcome.verdicts if v.step.arc == name]
        rows.append((name, len(runs), sum(v.confirmed for v in runs)))
    return rows


def cell_findings(outcome: CellConfirm) -> list[str]:
    found = outcome.findings
    for name, runs, _ in arc_outcomes(outcome):
        if runs == 0:
            found.append(f"{outcome.job.cell.name}: arc {name} of the view covers no run")
    return found


def summary(outcome: CellConfirm) -> dict[str, int]:
    arcs = arc_outcomes(outcome)
    return {
        "runs":          len(outcome.verdicts),
        "arcs":          len(arcs),
        "arcs_confirmed": sum(1 for _, runs, good in arcs if runs and good == runs),
        "arc_runs":      outcome.count(("arc",)),
        "arc_runs_confirmed": outcome.count(("arc",), True),
        "other_runs":    outcome.count(("non-arc", "capture", "hold")),
        "other_runs_confirmed": outcome.count(("non-arc", "capture", "hold"), True),
        "constraint_runs": len(outcome.constraints),
        "constraint_runs_confirmed": sum(check.confirmed for check in outcome.constraints),
        "findings":      len(cell_findings(outcome)),
    }


# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

RUN_COLUMNS = ["run", "kind", "input", "edge", "side", "arc", "expected", "measured", "result"]


def _level_text(level, weak: int | None) -> str:
    return f"Z({weak})" if level == Z else str(level)


def _expected(step: Step) -> str:
    first, last = _level_text(step.start, step.weak), _level_text(step.end, step.weak)
    return f"{step.output} {first} -> {last}" if step.kind == "arc" else f"{step.output} at {first}"


def run_rows(outcome: CellConfirm) -> list[list[str]]:
    rows = []
    for number, verdict in enumerate(outcome.verdicts, start=1):
        step = verdict.step
        side = " ".join(f"{name}={value}" for name, value in step.side) or "-"
        if step.kind == "hold":
            side += f", source {step.weak}"
        rows.append([str(number), step.kind, step.pin or "-", step.edge or "-", side, step.arc or "-",
                     _expected(step), verdict.measured, "confirmed" if verdict.confirmed else "finding"])
    return rows


CONSTRAINT_COLUMNS = ["constraint", "edge", "point (ns)", "found (ps)", "inside (ps)", "inside run",
                      "outside (ps)", "outside run", "result"]


def constraint_rows(outcome: CellConfirm) -> list[list[str]]:
    rows = []
    for check in outcome.constraints:
        search = check.found.search
        point = f"{search.related:g}" + ("" if search.constrained is None else f" by {search.constrained:g}")
        rows.append([search.arc.timing_type, search.edge, point, f"{check.found.value * 1e12:.2f}",
                     f"{check.inside.offset * 1e12:.2f}", check.texts[1],
                     f"{check.outside.offset * 1e12:.2f}", check.texts[0],
                     "confirmed" if check.confirmed else "finding"])
    return rows


def _summary_text(outcome: CellConfirm) -> str:
    figures = summary(outcome)
    text = (f"{figures['runs']} runs, {figures['arcs_confirmed']} of {figures['arcs']} arcs confirmed "
            f"({figures['arc_runs_confirmed']} of {figures['arc_runs']} arc runs), "
            f"{figures['other_runs_confirmed']} of {figures['other_runs']} non-arc runs confirmed, ")
    if figures["constraint_runs"]:
        text += f"{figures['constraint_runs_confirmed']} of {figures['constraint_runs']} constraint pairs confirmed, "
    return text + f"{figures['findings']} findings"


def _point_text(job: Job) -> str:
    return (f"input transition {job.point.transition:g} ns, load {job.point.load:g} pF "
            f"({job.point.origin})")


def text_report(outcomes: list[CellConfirm]) -> str:
    lines = []
    for outcome in outcomes:
        job = outcome.job
        lines += [f"cell {job.cell.name} at {job.corner.name}, {_point_text(job)}", ""]
        lines += columns(RUN_COLUMNS, run_rows(outcome))
        if outcome.constraints:
            lines += [""] + columns(CONSTRAINT_COLUMNS, constraint_rows(outcome))
        lines += ["", f"summary: {_summary_text(outcome)}"]
        lines += [f"finding: {text}" for text in cell_findings(outcome)]
        lines.append("")
    return "\n".join(lines)


def rst(outcomes: list[CellConfirm], corner_name: str, command: str) -> str:
    band = f"{RAIL_BAND:.0%}".replace("%", " %")
    lines = [f".. Generated by {command}; do not edit.", "",
             "Confirmation in ngspice", "=======================", "",
             f"Each arc that discovery found is run in ngspice for every sensitising side vector and both "
             f"input edges, and the output must move from within {band} of the supply of one rail to within "
             f"{band} of the other, in the direction that the arc's sense gives. Every other edge of every "
             f"input under every side vector is a non-arc run, in which the output must stay within {band} of "
             f"the rail that the truth table gives at the edge, through the edge and after it. The isolation "
             f"clamps are among these runs.",
             "",
             "A latch is brought to each stored value by opening it with the data at that value and closing "
             "it again before the edge under test. Capture runs close the latch and then move the data, and the "
             "stored value is judged from the output at a fixed late time. A three-state output has a "
             f"{WEAK_PULL / 1e6:g} Mohm source on it in every run, and hold runs set each input vector with the "
             "source at either rail, so a floating output must follow the source and a driven one must not. "
             "A floating output couples to the moving input, so only its level at the edge and late are held "
             "to the band. "
             f"A latch also has each setup, hold and pulse width found by its bisection at the first and the "
             f"middle values of the kit's constraint indices, and then run with the data moved {OUTSIDE * 1e12:g} ps outside "
             f"the value found (earlier for setup, later for hold, a wider pulse), which must pass, and "
             f"{INSIDE * 1e12:g} ps inside it, which must fail by the same rules as the bisection: the stored "
             f"value wrong at the late sample, the delay or the arrival at the far slew threshold degraded by "
             f"more than 10 %, or, for hold, the output moved more than 20 % of the swing from its stored rail. "
             "Each deck lists the measurements it expects to be missing, the output threshold crossing of a "
             "run whose output must stay, and only an unexpected absence is a finding.",
             "",
             f"The corner is {corner_name}, the kit {kit.revision()}, and the simulator "
             f"{kit.ngspice_version().split(' :')[0]}. Each cell is run at one point, the middle index values of "
             f"the delay table of its first arc in the shipped Liberty. The non-arc runs counted below include "
             f"the capture and hold runs.",
             "", "1 Summary", "---------", "",
             "The table below gives the runs and findings of each cell.", ""]
    rows = []
    for outcome in outcomes:
        figures = summary(outcome)
        point = outcome.job.point
        rows.append([outcome.job.cell.name, f"{point.transition:g} ns, {point.load:g} pF", f"{figures['runs']}",
                     f"{figures['arcs_confirmed']} of {figures['arcs']}",
                     f"{figures['arc_runs_confirmed']} of {figures['arc_runs']}",
                     f"{figures['other_runs_confirmed']} of {figures['other_runs']}",
                     f"{figures['constraint_runs_confirmed']} of {figures['constraint_runs']}"
                     if figures["constraint_runs"] else "none", f"{figures['findings']}"])
    lines += list_table(["Cell", "Point", "Runs", "Arcs confirmed", "Arc runs confirmed", "Non-arc runs confirmed",
                         "Constraint pairs confirmed", "Findings"], rows)
    lines += ["2 Findings", "----------", ""]
    findings = [text for outcome in outcomes for text in cell_findings(outcome)]
    if findings:
        lines += ["The findings are listed below, one per line.", ""]
        lines += [f"- {literal(text)}" for text in findings]
    else:
        lines.append("No run disagrees with discovery.")
    lines += ["", "3 Runs by cell", "--------------", ""]
    for number, outcome in enumerate(outcomes, start=1):
        title = f"3.{number} {outcome.job.cell.name}"
        lines += [title, "~" * len(title), "",
                  f"The runs of {outcome.job.cell.name} at {_point_text(outcome.job)} are listed below.", ""]
        rows = [["none" if text == "-" else text for text in row] for row in run_rows(outcome)]
        lines += list_table([name.capitalize() for name in RUN_COLUMNS],
                            [row[:1] + [literal(text) for text in row[1:]] for row in rows])
        if outcome.constraints:
            lines += [f"The constraint runs of {outcome.job.cell.name} with their load of "
                      f"{constraint.constraint_load(outcome.job.view, _grid(outcome.job)):g} pF are listed below. "
                      f"Each run is described against the pass conditions, the delay against its value with "
                      f"the data far from the closing edge or with a wide pulse.", ""]
            lines += list_table([name[0].upper() + name[1:] for name in CONSTRAINT_COLUMNS],
                                [[literal(text) for text in row] for row in constraint_rows(outcome)])
    return "\n".join(lines).rstrip() + "\n"


def _grid(job: Job):
    from . import liberty

    return liberty.grid(job.corner.name, job.cell.name)
