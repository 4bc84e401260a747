# ------------------------------------------------------------------------
# characterize.py  Delay, transition, power and pin tables from ngspice
# ------------------------------------------------------------------------

from __future__ import annotations

import itertools
from dataclasses import dataclass, replace

from . import deck, kit, ngspice
from .discover import STATE
from .model import Arc, Cell, CellView, FanloadError, Table, vector_key

# ------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------

T_EDGE          = 20e-12    # input edge starts here, s
SETTLE_RC       = 10.0      # stop time covers this many R*C of the load
SELF_LOAD       = 2e-15     # cell's own output capacitance allowance, F
INTERNAL_DELAY  = 300e-12   # allowance for stages ahead of the output, s
STEPS_PER_EDGE  = 40        # largest time step is the edge time over this
MIN_STEP        = 0.1e-12
MAX_STEP        = 20e-12
RERUNS          = 2         # stop time doubled at most this often
RAIL_BAND       = 0.10      # output within this share of the swing of a rail
LATE            = 0.999     # late samples just inside the stop time, which find cannot reach
PINCAP_SLEW     = 0.05      # ns, input transition of the pin capacitance run
MAXCAP_STEPS    = 14        # bisection steps of the max_capacitance search
DIGITS          = 10        # decimals of index values, as Liberty is printed
CHUNK_POINTS    = 12        # points per arc deck, a model load of 0.2 s against the idle tail of each phase


@dataclass(frozen=True)
class Conditions:
    vdd:        float
    input_mid:  float       # share of the swing, 0.5
    output_mid: float
    slew_low:   float       # 0.2
    slew_high:  float       # 0.8
    derate:     float

    def ramp(self, transition_ns: float) -> float:
        """Rail-to-rail time in s of a ramp with this Liberty transition."""
        return transition_ns * 1e-9 * self.derate / (self.slew_high - self.slew_low)

    def transition(self, seconds: float) -> float:
        """Liberty transition in ns of a measured 20-80 time."""
        return seconds * 1e9 / self.derate


def conditions(header: dict, vdd: float) -> Conditions:
    def pct(name: str) -> float:
        if name not in header:
            raise FanloadError(f"shipped header lacks {name}")
        return float(header[name]) / 100.0

    for stem in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if pct(f"{stem}_rise") != pct(f"{stem}_fall"):
            raise FanloadError(f"{stem}_rise and _fall differ, which the decks do not support")
    return Conditions(
        vdd=vdd,
        input_mid=pct("input_threshold_pct_rise"),
        output_mid=pct("output_threshold_pct_rise"),
        slew_low=pct("slew_lower_threshold_pct_rise"),
        slew_high=pct("slew_upper_threshold_pct_rise"),
        derate=float(header.get("slew_derate_from_library", 1.0)),
    )


# ------------------------------------------------------------------------
# Arc edges
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class ArcEdge:
    arc_key:   str
    pin:       str          # output
    input:     str          # switching input
    out_edge:  str          # rise or fall
    in_edge:   str
    side:      tuple        # ((name, value), ...) of the other inputs

    @property
    def label(self) -> str:
        side = " ".join(f"{name}={value}" for name, value in self.side) or "none"
        return f"{self.input}->{self.pin} {self.out_edge} [{side}]"


def opposite(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


EDGE_TYPES = {"rising_edge": "rise", "falling_edge": "fall"}


def arc_edges(arc: Arc, out_edge: str, view: CellView | None = None) -> list[ArcEdge]:
    """Edges of an arc for one output edge; a latch's opening edge needs the view for its stored states."""
    if arc.timing_type in EDGE_TYPES:
        if view is None or view.latch is None:
            raise FanloadError(f"arc {arc.key} is {arc.timing_type}, which needs the latch of its cell")
        in_edge = EDGE_TYPES[arc.timing_type]
        vectors = opening_vectors(view, arc, out_edge)
    elif arc.timing_sense == "positive_unate":
        in_edge = out_edge
        vectors = arc.vectors or [{}]
    elif arc.timing_sense == "negative_unate":
        in_edge = opposite(out_edge)
        vectors = arc.vectors or [{}]
    else:
        raise FanloadError(f"arc {arc.key} is {arc.timing_sense}, which the arc deck does not support yet")
    return [ArcEdge(arc.key, arc.pin, arc.related_pin, out_edge, in_edge, tuple(sorted(vector.items())))
            for vector in vectors]


def opening_vectors(view: CellView, arc: Arc, out_edge: str) -> list[dict[str, int]]:
    """Side vectors, stored state included, under which the enable's edge moves the output by out_edge."""
    opened = 1 if EDGE_TYPES[arc.timing_type] == "rise" else 0
    wanted = (0, 1) if out_edge == "rise" else (1, 0)
    found = []
    for vector in arc.vectors:
        levels = []
        for level in (1 - opened, opened):
            point = {name: (level if name == arc.related_pin else vector[name]) for name in view.inputs}
            levels.append(view.truth[arc.pin][vector_key({**point, STATE: vector[STATE]})])
        if tuple(levels) == wanted:
            found.append(vector)
    if not found:
        raise FanloadError(f"{view.cell}: no stored state lets {arc.related_pin} {EDGE_TYPES[arc.timing_type]} "
                           f"move {arc.pin} by a {out_edge}")
    return found


# ------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------

def sources(view: CellView, vdd: float, statics: dict[str, float]) -> str:
    lines = [f"V{name:<8} {name:<8} 0 {voltage:g}" for name, voltage in view.rail_voltages(vdd).items()]
    lines += [f"V{name:<8} {name:<8} 0 {value}" for name, value in statics.items()]
    return "\n".join(lines)


def side_sources(view: CellView, vdd: float, side: tuple) -> str:
    """Static inputs of a side vector, and the latch's stored state where the vector holds one."""
    statics = {name: (vdd if value else 0.0) for name, value in side if name != STATE}
    text = sources(view, vdd, statics)
    stored = dict(side).get(STATE)
    return text if stored is None else text + "\n" + state_guess(view, f"{state_level(view, {STATE: stored}, vdd):g}")


def latch_enable(view: CellView) -> tuple[str, int]:
    """Enable pin of the latch and the level at which it is transparent."""
    expression = view.latch.enable
    return (expression[1:], 0) if expression.startswith("!") else (expression, 1)


def latch_output(view: CellView) -> str:
    """The output that shows the stored value."""
    found = [name for name in view.outputs if view.functions.get(name, "").strip("() ") == view.latch.state]
    if len(found) != 1:
        raise FanloadError(f"{view.cell}: no single output has the function {view.latch.state}")
    return found[0]


def state_guess(view: CellView, voltage: str) -> str:
    """The stored net's guess for the operating point, which picks the latch's state; a value or a parameter."""
    if view.latch is None:
        raise FanloadError(f"{view.cell} holds no latch to store a state in")
    return f".nodeset v(xdut.{view.latch.net})={voltage}"


def powered_rails(view: CellView, vdd: float) -> list[str]:
    return [name for name, voltage in view.rail_voltages(vdd).items() if voltage > 0]


def edge_levels(edge: str, vdd: float) -> tuple[float, float]:
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def output_resistance(cell: Cell, output: str, edge: str, on_current: dict[str, float], vdd: float) -> float:
    """Rough on-resistance of the output's pull network, used to size run times only."""
    kind = "pfet" if edge == "rise" else "nfet"
    devices = [d for d in cell.devices if d.kind == kind and output in (d.drain, d.source)]
    if not devices:
        raise FanloadError(f"{cell.name}: no {kind} reaches {output}")
    unknown = sorted({d.model for d in devices} - set(on_current))
    if unknown:
        raise FanloadError(f"{cell.name}: no on-current measured for {', '.join(unknown)}")
    current = sum(on_current[d.model] * d.squares for d in devices)
    if current <= 0:
        raise FanloadError(f"{cell.name}: no on-current for the {kind}s on {output}")
    return (vdd / 2) / current


def largest_step(ramp: float, settle: float) -> float:
    """Time-step limit of a transient with this input ramp and settling time, s."""
    return min(max(min(ramp, settle / SETTLE_RC) / STEPS_PER_EDGE, MIN_STEP), MAX_STEP)


@dataclass(frozen=True)
class Point:
    transition: float       # ns
    load:       float       # pF


def point_timing(conds: Conditions, point: Point, resistance: float, stretch: int) -> dict:
    ramp = conds.ramp(point.transition)
    settle = SETTLE_RC * resistance * (point.load * 1e-12 + SELF_LOAD) + INTERNAL_DELAY
    tstop = (T_EDGE + ramp + settle) * (2 ** stretch)
    step = largest_step(ramp, settle)
    return {"ramp": f"{ramp:.6e}", "tstop": f"{tstop:.6e}", "tlate": f"{tstop * LATE:.6e}",
            "tfirst": f"{T_EDGE / 2:.6e}",
            "tmax": f"{step:.6e}", "tstep": f"{step:.6e}"}


# ------------------------------------------------------------------------
# Arc runs
# ------------------------------------------------------------------------

@dataclass
class PointResult:
    delay:      float | None      # ns
    transition: float | None      # ns
    energy:     float | None      # pJ, internal
    first:      float             # V before the input edge
    final:      float             # V at the stop time

    def still(self, vdd: float) -> bool:
        """Output at one rail from start to end: the edge never began."""
        near_rail = min(abs(self.final), abs(self.final - vdd)) <= RAIL_BAND * vdd
        return near_rail and abs(self.final - self.first) <= RAIL_BAND * vdd


@dataclass
class Job:
    """Everything needed to build the decks of one cell."""
    cell:       Cell
    view:       CellView
    corner:     kit.Corner
    conds:      Conditions
    on_current: dict[str, float]


def arc_run(job: Job, edge: ArcEdge, points: list[Point], stretch: int = 0) -> ngspice.Run:
    vdd = job.conds.vdd
    resistance = output_resistance(job.cell, edge.pin, edge.out_edge, job.on_current, vdd)
    timed = [(point.load * 1e-12, point_timing(job.conds, point, resistance, stretch)) for point in points]
    name = f"{job.corner.name}/{job.cell.name}/arc_{edge.input}_{edge.pin}_{edge.out_edge}_{len(points)}"
    return arc_deck(job.corner, job.cell, job.conds, edge, side_sources(job.view, vdd, edge.side), timed,
                    powered_rails(job.view, vdd), name)


def arc_deck(corner: kit.Corner, cell: Cell, conds: Conditions, edge: ArcEdge, supplies: str,
             points: list[tuple[float, dict]], rails: list[str], name: str) -> ngspice.Run:
    """Arc deck over points given as load (F) and timing, with the supply charge of each rail named."""
    vdd = conds.vdd
    v_start, v_end = edge_levels(edge.in_edge, vdd)
    low, high = conds.slew_low * vdd, conds.slew_high * vdd
    first, second = (low, high) if edge.out_edge == "rise" else (high, low)
    point_template = deck.template("arc_point.sp")

    blocks, expects, may_miss = [], [], []
    for i, (load, timing) in enumerate(points):
        charges = []
        echoes = []
        for rail in rails:
            charges.append(f"meas tran q{rail}_{i} integ i(V{rail}) from=0 to={timing['tlate']}")
            charges.append(f"meas tran a{rail}_{i} find i(V{rail}) at={T_EDGE / 2:.6e}")
            for prefix in ("q", "a"):
                echoes.append(f'echo "{prefix}{rail}_{i} = $&{prefix}{rail}_{i}"')
                expects.append(f"{prefix}{rail}_{i}")
        blocks.append(point_template.substitute(
            i=i, cload=f"{load:.6e}", input=edge.input, output=edge.pin,
            v_in_mid=f"{conds.input_mid * vdd:.6g}", v_out_mid=f"{conds.output_mid * vdd:.6g}",
            in_dir=edge.in_edge, out_dir=edge.out_edge,
            v_first=f"{first:.6g}", v_second=f"{second:.6g}",
            charges="\n".join(charges), charge_echoes="\n".join(echoes), **timing))
        expects += [f"delay_{i}", f"slew_{i}", f"vbegin_{i}", f"vend_{i}"]
        may_miss += [f"delay_{i}", f"slew_{i}"]

    text = deck.render("arc.sp", corner, cell, {
        "cellname": cell.name, "arc": f"{edge.input}->{edge.pin}", "edge": edge.out_edge,
        "side": " ".join(f"{n}={v}" for n, v in edge.side) or "none",
        "sources": supplies, "input": edge.input,
        "v_start": f"{v_start:g}", "v_end": f"{v_end:g}", "t_edge": f"{T_EDGE:.6e}",
        "ports": " ".join(cell.ports), "output": edge.pin,
        "points": "\n".join(blocks),
    })
    return ngspice.Run(name=name, deck=text, expects=expects, may_miss=may_miss)


def read_point(job: Job, edge: ArcEdge, point: Point, results: dict, i: int, tstop: float) -> PointResult:
    vdd = job.conds.vdd
    delay, slew = results[f"delay_{i}"], results[f"slew_{i}"]
    energy = None
    if delay is not None and slew is not None:
        total = 0.0
        # Leakage over the window is the static current before the edge; a sample at the late end can
        # carry a numerical spike of the well current (0.67 uA on the latch's VPB), which over 14 ns
        # halved an energy of 0.017 pJ.
        for rail in powered_rails(job.view, vdd):
            charge = -results[f"q{rail}_{i}"]
            leak = -results[f"a{rail}_{i}"] * tstop
            total += vdd * (charge - leak)
        if edge.out_edge == "rise":
            total -= point.load * 1e-12 * vdd * (results[f"vend_{i}"] - results[f"vbegin_{i}"])
        energy = total * 1e12
    return PointResult(
        delay=None if delay is None else delay * 1e9,
        transition=None if slew is None else job.conds.transition(slew),
        energy=energy, first=results[f"vbegin_{i}"], final=results[f"vend_{i}"])


def check_stored_start(job: Job, edge: ArcEdge, found: PointResult, name: str) -> None:
    """A run from a stored state must start with the output at the rail that state gives."""
    if STATE not in dict(edge.side):
        return
    vdd = job.conds.vdd
    start = 0.0 if edge.out_edge == "rise" else vdd
    if abs(found.first - start) > RAIL_BAND * vdd:
        raise FanloadError(f"{job.cell.name} {edge.label}: the output starts at {found.first:.3f} V, not at the "
                           f"stored state's {start:g} V; see the deck {name}")


def chunks(points: list[Point], size: int | None = None) -> list[list[Point]]:
    """Points split into the fewest decks of at most size points, their lengths within one of each other."""
    count = -(-len(points) // (size or CHUNK_POINTS))
    return [points[k * len(points) // count:(k + 1) * len(points) // count] for k in range(count)]


class ArcSimulator:
    """Simulates arc edges at any set of points, with reruns and reuse."""

    def __init__(self, jobs: int | None = None):
        self.jobs = jobs
        self.known: dict[tuple, PointResult] = {}
        self.findings: list[str] = []

    def measure(self, requests: list[tuple[Job, ArcEdge, list[Point]]], phase: str = "arc points") -> None:
        """Simulates every request in decks of at most CHUNK_POINTS points; repeated decks come from the cache."""
        pending = [(job, edge, list(points)) for job, edge, points in requests if points]
        for stretch in range(RERUNS + 1):
            if not pending:
                return

            # decks of the pending points, largest first
            pieces, runs = [], []
            for number, (job, edge, points) in enumerate(pending):
                parts = chunks(points)
                first = 0
                for part in parts:
                    run = arc_run(job, edge, part, stretch)
                    if len(parts) > 1:
                        run = replace(run, name=f"{run.name}_from{first}")
                    pieces.append((number, part))
                    runs.append(run)
                    first += len(part)
            order = sorted(range(len(runs)), key=lambda k: len(pieces[k][1]), reverse=True)
            outputs: list[dict] = [{}] * len(runs)
            for k, results in zip(order, ngspice.run([runs[k] for k in order], jobs=self.jobs, phase=phase)):
                outputs[k] = results

            # points whose output edge ran past the stop time go again, longer
            short: dict[int, list[Point]] = {}
            for (number, part), run, results in zip(pieces, runs, outputs):
                job, edge, _ = pending[number]
                resistance = output_resistance(job.cell, edge.pin, edge.out_edge, job.on_current, job.conds.vdd)
                for i, point in enumerate(part):
                    tstop = float(point_timing(job.conds, point, resistance, stretch)["tstop"])
                    found = read_point(job, edge, point, results, i, tstop)
                    check_stored_start(job, edge, found, run.name)
                    if (found.delay is not None and found.transition is not None) or found.still(job.conds.vdd):
                        self.known[(job.cell.name, edge, point)] = found
                    elif stretch == RERUNS:
                        raise FanloadError(f"{job.cell.name} {edge.label}: output edge not reached at "
                                           f"{point.transition} ns, {point.load} pF after {RERUNS} longer runs; "
                                           f"see the deck {run.name}")
                    else:
                        short.setdefault(number, []).append(point)
            pending = [(pending[number][0], pending[number][1], points) for number, points in sorted(short.items())]

    def result(self, job: Job, edge: ArcEdge, point: Point) -> PointResult:
        return self.known[(job.cell.name, edge, point)]

    def moved(self, job: Job, edge: ArcEdge, points: list[Point]) -> bool:
        """False when the output stayed at its start rail at every point."""
        return any(self.result(job, edge, p).delay is not None for p in points)


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

def grid_points(index_1: list[float], index_2: list[float]) -> list[Point]:
    return [Point(x, y) for x in index_1 for y in index_2]


def index(values) -> list[float]:
    """Index values as written to Liberty, so that a value read back gives the same deck."""
    return [round(float(value), DIGITS) for value in values]


def slowest(values: list[float | None]) -> float:
    """Worst of the side states at one point: the largest figure."""
    found = [v for v in values if v is not None]
    if not found:
        raise FanloadError("no side state gave a figure")
    return max(found)


def build_tables(sim: ArcSimulator, job: Job, edges: list[ArcEdge], index_1: list[float],
                 index_2: list[float]) -> tuple[Table, Table, Table]:
    """Delay, transition and energy tables, each point from its slowest side state."""
    delay, transition, energy = [], [], []
    for x in index_1:
        rows = ([], [], [])
        for y in index_2:
            found = [sim.result(job, edge, Point(x, y)) for edge in edges]
            rows[0].append(slowest([f.delay for f in found]))
            rows[1].append(slowest([f.transition for f in found]))
            rows[2].append(slowest([f.energy for f in found]))
        delay.append(rows[0])
        transition.append(rows[1])
        energy.append(rows[2])
    return (Table(list(index_1), list(index_2), delay), Table(list(index_1), list(index_2), transition),
            Table(list(index_1), list(index_2), energy))


# ------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------

def side_vectors(view: CellView, pin: str) -> list[dict[str, int]]:
    """Every vector of the other inputs, and of the stored state in a latch."""
    others = [name for name in view.inputs if name != pin] + ([STATE] if view.latch else [])
    return [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]


def state_level(view: CellView, vector: dict[str, int], vdd: float) -> float:
    """Voltage of the stored net's guess for the vector's state."""
    return vdd * (vector[STATE] ^ view.latch.inverted)


def pincap_run(job: Job, pin: str, load: float) -> tuple[ngspice.Run, list[tuple[str, dict]]]:
    vdd = job.conds.vdd
    others = [name for name in job.view.inputs if name != pin]
    ramp = job.conds.ramp(PINCAP_SLEW)
    resistance = max(output_resistance(job.cell, out, edge, job.on_current, vdd)
                     for out in job.view.outputs for edge in ("rise", "fall"))
    tstop = T_EDGE + ramp + SETTLE_RC * resistance * (load * 1e-12 + SELF_LOAD) + INTERNAL_DELAY
    step = max(ramp / STEPS_PER_EDGE, MIN_STEP)
    point_template = deck.template("pincap_point.sp")

    blocks, labels = [], []
    for vector in side_vectors(job.view, pin):
        for edge in ("rise", "fall"):
            i = len(labels)
            v0, v1 = edge_levels(edge, vdd)
            alters = "\n".join(f"alterparam v_{name}={vdd if vector[name] else 0.0:g}" for name in others)
            if job.view.latch:
                alters += f"\nalterparam v_state={state_level(job.view, vector, vdd):g}"
            block = point_template.substitute(
                i=i, alters=alters, ramp=f"{ramp:.6e}", v0=f"{v0:g}", v1=f"{v1:g}",
                tstep=f"{step:.6e}", tstop=f"{tstop:.6e}", tmax=f"{step:.6e}")
            if job.view.latch:
                block += (f"\nmeas tran stored_{i} find v({latch_output(job.view)}) at={T_EDGE / 2:.6e}"
                          f'\necho "stored_{i} = $&stored_{i}"')
            blocks.append(block)
            labels.append((edge, vector))

    statics = {name: f"'v_{name}'" for name in others}
    params = " ".join(f"v_{name}=0" for name in others)
    supplies = sources(job.view, vdd, statics)
    if job.view.latch:
        supplies += "\n" + state_guess(job.view, "'v_state'")
        params += " v_state=0"
    loads = "\n".join(f"C{out} {out} 0 {load * 1e-12:.6e}" for out in job.view.outputs)
    text = deck.render("pincap.sp", job.corner, job.cell, {
        "cellname": job.cell.name, "input": pin,
        "sources": supplies + (f"\n.param {params.strip()}" if params else ""),
        "t_edge": f"{T_EDGE:.6e}", "ports": " ".join(job.cell.ports), "loads": loads,
        "points": "\n".join(blocks),
    })
    name = f"{job.corner.name}/{job.cell.name}/pincap_{pin}"
    expects = [f"charge_{i}" for i in range(len(labels))]
    if job.view.latch:
        expects += [f"stored_{i}" for i in range(len(labels))]
    return ngspice.Run(name=name, deck=text, expects=expects), labels


def stored_level(view: CellView, vector: dict[str, int]) -> int:
    """Level of the latch output under a vector of every input and the stored state."""
    ordered = {name: vector[name] for name in view.inputs}
    return view.truth[latch_output(view)][vector_key({**ordered, STATE: vector[STATE]})]


def check_states(view: CellView, results: dict, vectors: list[dict], vdd: float, where: str) -> None:
    """Each run of a latch must have held the output at the level of its stored state."""
    for i, vector in enumerate(vectors):
        expected = vdd * stored_level(view, vector)
        found = results[f"stored_{i}"]
        if abs(found - expected) > RAIL_BAND * vdd:
            raise FanloadError(f"{where}: run {i} with {vector_key(vector)} starts with the output at {found:.3f} V, "
                               f"not at {expected:g} V")


def pin_capacitance(results: dict, labels: list[tuple[str, dict]], vdd: float) -> tuple[float, float]:
    """Rise and fall capacitance in pF, each the largest over the side vectors."""
    rise = [abs(results[f"charge_{i}"]) / vdd * 1e12 for i, (edge, _) in enumerate(labels) if edge == "rise"]
    fall = [abs(results[f"charge_{i}"]) / vdd * 1e12 for i, (edge, _) in enumerate(labels) if edge == "fall"]
    if not rise or not fall:
        raise FanloadError("pin capacitance run gave no rise or no fall edge")
    return max(rise), max(fall)


# ------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------

def input_vectors(view: CellView) -> list[dict[str, int]]:
    """Every input vector; in a latch with each stored state, the state following the data while it is open."""
    vectors = [dict(zip(view.inputs, values)) for values in itertools.product((0, 1), repeat=len(view.inputs))]
    if view.latch is None:
        return vectors
    enable, opened = latch_enable(view)
    return [{**vector, STATE: state} for vector in vectors for state in (0, 1)
            if vector[enable] != opened or state == vector[view.latch.data_in]]


def leakage_run(job: Job) -> tuple[ngspice.Run, list[dict]]:
    vdd = job.conds.vdd
    rails = list(job.view.rail_voltages(vdd))
    point_template = deck.template("leakage_point.sp")
    blocks, expects = [], []
    vectors = input_vectors(job.view)
    for i, vector in enumerate(vectors):
        alters = "\n".join(f"alterparam v_{name}={vdd if value else 0.0:g}" for name, value in vector.items()
                           if name != STATE)
        currents = []
        if job.view.latch:
            alters += f"\nalterparam v_state={state_level(job.view, vector, vdd):g}"
            currents.append(f"let stored = v({latch_output(job.view)})")
            currents.append(f'echo "stored_{i} = $&stored"')
            expects.append(f"stored_{i}")
        for rail in rails:
            currents.append(f"let i{rail} = i(V{rail})")
            currents.append(f'echo "i{rail}_{i} = $&i{rail}"')
            expects.append(f"i{rail}_{i}")
        blocks.append(point_template.substitute(i=i, alters=alters, currents="\n".join(currents)))
    statics = {name: f"'v_{name}'" for name in job.view.inputs}
    params = " ".join(f"v_{name}=0" for name in job.view.inputs)
    supplies = sources(job.view, vdd, statics)
    if job.view.latch:
        supplies += "\n" + state_guess(job.view, "'v_state'")
        params += " v_state=0"
    text = deck.render("leakage.sp", job.corner, job.cell, {
        "cellname": job.cell.name,
        "sources": supplies + f"\n.param {params}",
        "ports": " ".join(job.cell.ports), "points": "\n".join(blocks),
    })
    name = f"{job.corner.name}/{job.cell.name}/leakage"
    return ngspice.Run(name=name, deck=text, expects=expects), vectors


def leakage_power(results: dict, vectors: list[dict], voltages: dict[str, float],
                  state_pin: str = "") -> list[tuple[str, float]]:
    """Power in nW per input state, summed over every supply; a latch's state is named by the pin that shows it."""
    states = []
    for i, vector in enumerate(vectors):
        power = sum(-voltages[rail] * results[f"i{rail}_{i}"] for rail in voltages)
        if STATE in vector and not state_pin:
            raise FanloadError("a stored state needs the output pin that shows it")
        names = {STATE: state_pin}
        when = "&".join(names.get(name, name) if value else f"!{names.get(name, name)}" for name, value in vector.items())
        states.append((when, power * 1e9))
    return states


# ------------------------------------------------------------------------
# max_capacitance
# ------------------------------------------------------------------------

def crossing_load(table: Table, row: int, limit: float) -> tuple[float, float]:
    """Bracket of the load where a table row reaches the limit, from the table itself."""
    loads, values = table.index_2, table.values[row]
    for j in range(1, len(loads)):
        if values[j] >= limit:
            return loads[j - 1], loads[j]
    return loads[-1], loads[-1] * 4


def maxcap_run(job: Job, edge: ArcEdge, transition: float, low: float, high: float,
               limit: float) -> ngspice.Run:
    vdd = job.conds.vdd
    v_start, v_end = edge_levels(edge.in_edge, vdd)
    first, second = ((job.conds.slew_low * vdd, job.conds.slew_high * vdd) if edge.out_edge == "rise"
                     else (job.conds.slew_high * vdd, job.conds.slew_low * vdd))
    resistance = output_resistance(job.cell, edge.pin, edge.out_edge, job.on_current, vdd)
    ramp = job.conds.ramp(transition)
    limit_seconds = limit * 1e-9 * job.conds.derate
    text = deck.render("maxcap.sp", job.corner, job.cell, {
        "cellname": job.cell.name, "arc": f"{edge.input}->{edge.pin}", "edge": edge.out_edge,
        "side": " ".join(f"{n}={v}" for n, v in edge.side) or "none",
        "sources": side_sources(job.view, vdd, edge.side), "input": edge.input, "ramp": f"{ramp:.6e}",
        "v_start": f"{v_start:g}", "v_end": f"{v_end:g}", "t_edge": f"{T_EDGE:.6e}",
        "ports": " ".join(job.cell.ports), "output": edge.pin,
        "low": f"{low * 1e-12:.6e}", "high": f"{high * 1e-12:.6e}", "iterations": MAXCAP_STEPS,
        "t_settle": f"{T_EDGE + ramp + INTERNAL_DELAY + SETTLE_RC * resistance * SELF_LOAD:.6e}",
        "tau_per_farad": f"{SETTLE_RC * resistance:.6e}",
        "out_dir": edge.out_edge, "v_first": f"{first:.6g}", "v_second": f"{second:.6g}",
        "limit": f"{limit_seconds:.6e}",
    })
    expects = [f"{name}_{i}" for i in range(MAXCAP_STEPS) for name in ("slew", "load")] + ["low", "high"]
    name = f"{job.corner.name}/{job.cell.name}/maxcap_{edge.input}_{edge.pin}_{edge.out_edge}"
    return ngspice.Run(name=name, deck=text, expects=expects)


def bisection_result(results: dict, limit: float, derate: float) -> float | None:
    """Load in pF where the transition meets the limit; None when it stays below it up to the bracket's top."""
    limit_seconds = limit * 1e-9 * derate
    slews = [results[f"slew_{i}"] for i in range(MAXCAP_STEPS)]
    if all(s > limit_seconds for s in slews):
        raise FanloadError("max_capacitance bisection found the transition limit below its bracket")
    if all(s <= limit_seconds for s in slews):
        return None
    return results["low"] * 1e12
