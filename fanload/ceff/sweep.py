# ------------------------------------------------------------------------
# sweep.py  Points, bounds and judging against direct runs
# ------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import characterize as ch
from .. import drive, interp, kit, netlist, ngspice, sta
from ..model import FanloadError, Table
from .direct import direct
from .driver import Structure, characterise, find_structure
from .load import SHIELDS, Load, sweep_loads
from .solve import Figures, Result, effective

# ------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------

BOUND_PCT       = 5.0                       # delay and slew bound, of the direct figure
BOUND_PS        = 2.0                       # where this is larger
CEFF_BOUND_PCT  = 5.0
CEFF_BOUND_FF   = 0.5
WIDER_PCT       = 10.0                      # most that a class with a measured reason may take
WIDER_PS        = 4.0
PENDING_PREFIX  = "fanload-ceff:"
SOLVE_CHUNK     = 4                         # points of one arc edge per solve task


# ------------------------------------------------------------------------
# Liberty view
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class View:
    delay: float                    # ns, table delay at Ceff
    slew:  float                    # ns, table transition at Ceff2080


def corner_library(corner_name: str, lib_dir: Path = Path("build/lib")) -> Path:
    path = Path(lib_dir) / f"{corner_name}.lib"
    if not path.is_file():
        raise FanloadError(f"corner library not found: {path}; fanload lib --corner {corner_name} (make lib) "
                           f"writes it")
    return path


def written_tables(path: Path, cell: str, edge: ch.ArcEdge, written: list | None = None) -> tuple[Table, Table]:
    """Delay and transition tables of the written arc for the edge's output edge (written: the cell's arcs)."""
    from .. import verify

    written = verify.read_written(path, cell) if written is None else written
    arcs = [arc for arc in written if arc.pin == edge.pin and arc.related_pin == edge.input]
    if not arcs:
        raise FanloadError(f"{path} has no arc {edge.input}->{edge.pin} for {cell}")
    if len(arcs) > 1:
        raise FanloadError(f"{path} has {len(arcs)} arcs {edge.input}->{edge.pin} for {cell}; the Liberty view "
                           f"takes one")
    tables = arcs[0].tables
    delay, transition = f"cell_{edge.out_edge}", f"{edge.out_edge}_transition"
    for kind in (delay, transition):
        if kind not in tables:
            raise FanloadError(f"{path}: arc {edge.input}->{edge.pin} of {cell} has no {kind} table")
    return tables[delay], tables[transition]


def liberty_view(delay: Table, transition: Table, slew: float, figures: Figures) -> View:
    """What the written lumped-load tables give at Ceff and Ceff2080."""
    return View(interp.lookup(delay, slew, figures.ceff * 1e-3),
                interp.lookup(transition, slew, figures.ceff2080 * 1e-3))


# ------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------

FIGURES = ("near_delay", "near_slew", "far_delay", "far_slew")
CLASSES = ("combinational rise", "combinational fall")


@dataclass(frozen=True)
class Bound:
    pct:    float = BOUND_PCT
    ps:     float = BOUND_PS
    reason: str = ""

    def allowed(self, direct: float) -> float:
        """Allowed error in ns: the share of the direct figure or the floor, the larger."""
        return max(abs(direct) * self.pct / 100.0, self.ps * 1e-3)


def ceff_allowed(direct: float) -> float:
    """Allowed Ceff error in fF."""
    return max(abs(direct) * CEFF_BOUND_PCT / 100.0, CEFF_BOUND_FF)


def arc_class(edge: ch.ArcEdge) -> str:
    return f"combinational {edge.out_edge}"


def class_bounds(settings: dict | None = None) -> dict[str, Bound]:
    """The bound of every class; a class given a wider one in fanload.toml needs its measured reason."""
    table = (kit.settings() if settings is None else settings).get("ceff", {}).get("wider", {})
    bounds = {name: Bound() for name in CLASSES}
    for name, entry in table.items():
        if name not in bounds:
            raise FanloadError(f"fanload.toml [ceff.wider] names the unknown class {name!r}; classes are "
                               f"{', '.join(CLASSES)}")
        if not isinstance(entry, dict) or set(entry) != {"pct", "ps", "reason"}:
            raise FanloadError(f"fanload.toml [ceff.wider] {name!r} needs exactly pct, ps and reason")
        pct, ps, reason = entry["pct"], entry["ps"], entry["reason"]
        if not isinstance(reason, str) or not reason.strip():
            raise FanloadError(f"fanload.toml [ceff.wider] {name!r} gives no measured reason")
        for key, value, least, most in (("pct", pct, BOUND_PCT, WIDER_PCT), ("ps", ps, BOUND_PS, WIDER_PS)):
            if not isinstance(value, (int, float)) or not least <= value <= most:
                raise FanloadError(f"fanload.toml [ceff.wider] {name!r}: {key} {value!r} must lie between "
                                   f"{least:g} and {most:g}")
        bounds[name] = Bound(float(pct), float(ps), reason.strip())
    return bounds


@dataclass(frozen=True)
class Check:
    figure:  str
    value:   float
    direct:  float
    allowed: float
    unit:    str                    # ns or fF

    @property
    def error(self) -> float:
        return self.value - self.direct

    @property
    def ratio(self) -> float:
        return abs(self.error) / self.allowed

    @property
    def ok(self) -> bool:
        return self.ratio <= 1.0


def figure_checks(found, direct: Figures, bound: Bound) -> list[Check]:
    """Near and far delay and slew and Ceff of a model or of OpenSTA against the direct run."""
    checks = [Check(name.replace("_", " "), getattr(found, name), getattr(direct, name),
                    bound.allowed(getattr(direct, name)), "ns") for name in FIGURES]
    checks.append(Check("Ceff", found.ceff, direct.ceff, ceff_allowed(direct.ceff), "fF"))
    return checks


def judge(model: Figures, view: View, direct: Figures, bound: Bound) -> list[Check]:
    """Every gated figure of one point against the direct run."""
    checks = figure_checks(model, direct, bound)
    checks.append(Check("view delay", view.delay, direct.near_delay, bound.allowed(direct.near_delay), "ns"))
    return checks


def worst_pair(pairs: list[tuple[Check, object]]) -> tuple[Check, object]:
    """The check furthest past its bound, with what it belongs to; the first where two are equally far."""
    if not pairs:
        raise FanloadError("no checks to pick the worst of")
    found = pairs[0]
    for pair in pairs[1:]:
        if pair[0].ratio > found[0].ratio:
            found = pair
    return found


def worst(checks: list[Check]) -> Check:
    return worst_pair([(check, None) for check in checks])[0]


def error_text(check: Check) -> str:
    scale, unit = (1e3, "ps") if check.unit == "ns" else (1.0, "fF")
    percent = check.error / abs(check.direct) * 100 if check.direct else math.inf
    return f"{check.error * scale:+.2f} {unit} ({percent:+.2f} %)"


# ------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------

@dataclass
class Spec:
    """One arc edge of one cell with what its points need."""
    target:     drive.Target
    edge:       ch.ArcEdge
    structure:  Structure
    delay:      Table               # written cell_rise or cell_fall
    transition: Table               # written rise_transition or fall_transition
    loads:      list[Load]
    table_time: tuple[int, float] | None = None     # table decks simulated and their seconds

    @property
    def label(self) -> str:
        return f"{kit.short_name(self.target.name)} {self.edge.input}->{self.edge.pin} {self.edge.out_edge}"


@dataclass
class Outcome:
    spec:    Spec
    load:    Load
    model:   Result
    view:    View | None
    direct:  Figures
    checks:  list[Check]            # empty where the model failed
    bound:   Bound
    opensta: sta.Figures | None = None

    @property
    def ok(self) -> bool:
        return not self.model.failure and all(check.ok for check in self.checks)

    @property
    def cls(self) -> str:
        return arc_class(self.spec.edge)

    @property
    def where(self) -> str:
        return f"{self.spec.label} at {self.load.transition:g} ns into {self.load.pi.text}"


def specs_for(cell: str, corner_name: str, loads: list[Load], lib_dir: Path = Path("build/lib"),
              netlist_path=None, arcs: list[tuple[str, str]] | None = None,
              edges: tuple[str, ...] = ("rise", "fall")) -> list[Spec]:
    """Arc edges of one cell, each with its state nets and written tables, at the given loads."""
    from .. import liberty, switch, verify

    path = corner_library(corner_name, lib_dir)
    target = drive.kit_target(cell, corner_name, netlist_path)
    voltages = set(liberty.voltage_map(corner_name))
    netlist_cell = netlist.read_cell(cell, netlist_path)
    model = switch.SwitchModel(netlist_cell, voltages, switch.cell_on_current(target.corner, [netlist_cell]))
    chosen = [edge for edge in target.edges if edge.out_edge in edges
              and (arcs is None or (edge.input, edge.pin) in arcs)]
    if arcs is not None:
        for pin, output in arcs:
            if not any(edge.input == pin and edge.pin == output for edge in target.edges):
                known = ", ".join(sorted({f"{edge.input}:{edge.pin}" for edge in target.edges}))
                raise FanloadError(f"{cell} has no arc {pin}:{output}; its arcs are {known}")
    specs = []
    written = verify.read_written(path, cell)
    for edge in chosen:
        delay, transition = written_tables(path, cell, edge, written)
        specs.append(Spec(target, edge, find_structure(target, edge, model), delay, transition, list(loads)))
    return specs


def _solve_task(task: tuple) -> list[Result]:
    driver, loads = task
    return [effective(driver, load.pi, load.transition) for load in loads]


@dataclass
class Timing:
    """Wall and CPU seconds of the solves and of the direct runs simulated in one evaluation."""
    points:         int = 0
    solve_cpu:      dict[str, float] = field(default_factory=dict)     # by class
    solve_points:   dict[str, int] = field(default_factory=dict)
    solve_wall:     float = 0.0
    direct_runs:    int = 0
    direct_points:  int = 0
    direct_seconds: float = 0.0         # wall time of each simulated direct deck, summed
    table_runs:     int = 0
    table_seconds:  float = 0.0
    workers:        int = 0


TIMING = Timing()


def evaluate(specs: list[Spec], jobs: int | None = None, bounds: dict[str, Bound] | None = None) -> list[Outcome]:
    """Model, Liberty view and direct run of every load of every spec."""
    import concurrent.futures
    import sys
    import time

    bounds = bounds or class_bounds()
    before = {phase: list(tally) for phase, tally in ngspice.PHASES.items()}
    drivers = characterise([(spec.target, spec.structure) for spec in specs], jobs)
    for spec, driver in zip(specs, drivers):
        spec.table_time = driver.simulated
    directs = direct([(spec.target, spec.edge, spec.loads, driver.resistance())
                      for spec, driver in zip(specs, drivers)], jobs)

    tasks = [(k, first) for k, spec in enumerate(specs) for first in range(0, len(spec.loads), SOLVE_CHUNK)]
    workers = min(jobs or ngspice.default_jobs(), max(len(tasks), 1))
    solved: dict[tuple[int, int], Result] = {}
    started = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_solve_task, (drivers[k], specs[k].loads[first:first + SOLVE_CHUNK])): (k, first)
                   for k, first in tasks}
        done = 0
        for future in concurrent.futures.as_completed(futures):
            k, first = futures[future]
            for offset, result in enumerate(future.result()):
                solved[(k, first + offset)] = result
            done += 1
            if len(tasks) >= ngspice.PROGRESS_FROM:
                print(f"fanload: ceff solves {done}/{len(tasks)} tasks", file=sys.stderr, flush=True)
    TIMING.solve_wall += time.monotonic() - started
    TIMING.workers = workers

    outcomes = []
    for k, spec in enumerate(specs):
        for i, load in enumerate(spec.loads):
            model = solved[(k, i)]
            bound = bounds[arc_class(spec.edge)]
            cls = arc_class(spec.edge)
            TIMING.solve_cpu[cls] = TIMING.solve_cpu.get(cls, 0.0) + model.seconds
            TIMING.solve_points[cls] = TIMING.solve_points.get(cls, 0) + 1
            TIMING.points += 1
            if model.failure:
                outcomes.append(Outcome(spec, load, model, None, directs[k][i], [], bound))
                continue
            view = liberty_view(spec.delay, spec.transition, load.transition, model.figures)
            outcomes.append(Outcome(spec, load, model, view, directs[k][i],
                                    judge(model.figures, view, directs[k][i], bound), bound))
    for phase, attribute in (("ceff direct runs", "direct"), ("ceff driver tables", "table")):
        now = ngspice.PHASES.get(phase, [0, 0.0, 0])
        was = before.get(phase, [0, 0.0, 0])
        setattr(TIMING, f"{attribute}_runs", getattr(TIMING, f"{attribute}_runs") + now[0] - was[0])
        setattr(TIMING, f"{attribute}_seconds", getattr(TIMING, f"{attribute}_seconds") + now[1] - was[1])
    TIMING.direct_points += ngspice.PHASES.get("ceff direct runs", [0, 0.0, 0])[2] - \
        before.get("ceff direct runs", [0, 0.0, 0])[2]
    return outcomes


# ------------------------------------------------------------------------
# Sweep and sample
# ------------------------------------------------------------------------

def sweep_transitions(cell: str, corner_name: str, edge: ch.ArcEdge) -> tuple[float, float, float]:
    """The first, the middle and the last input transition of the kit's index for the arc."""
    from .. import liberty

    axes = liberty.grid(corner_name, cell).delay.get((edge.pin, edge.input))
    if axes is None:
        raise FanloadError(f"{cell}: the shipped file has no table for {edge.input}->{edge.pin}")
    index = ch.index(axes.index_1)
    return index[0], index[len(index) // 2], index[-1]


def sweep_specs(cells: list[str], corner_name: str, lib_dir: Path = Path("build/lib"),
                netlist_path=None) -> list[Spec]:
    specs = []
    for cell in cells:
        for spec in specs_for(cell, corner_name, [], lib_dir, netlist_path):
            transitions = sweep_transitions(cell, corner_name, spec.edge)
            spec.loads = [Load(transition, pi) for transition in transitions for pi in sweep_loads()]
            specs.append(spec)
    return specs


def sample_edges(settings: dict | None = None) -> list[tuple[str, str, str, str]]:
    """The arc edges that the sample runs on every load, as (cell, input, output, output edge), from fanload.toml;
    every class needs one."""
    entries = (kit.settings() if settings is None else settings).get("ceff", {}).get("sample", {}).get("edges")
    if not isinstance(entries, list) or not entries:
        raise FanloadError("fanload.toml [ceff.sample] names no edges")
    found = []
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != {"cell", "arc", "edge"}:
            raise FanloadError(f"fanload.toml [ceff.sample] entry {entry!r} needs exactly cell, arc and edge")
        parts = str(entry["arc"]).split(":")
        if len(parts) != 2 or not all(parts) or entry["edge"] not in ("rise", "fall"):
            raise FanloadError(f"fanload.toml [ceff.sample] entry {entry!r}: arc is INPUT:OUTPUT and edge rise or "
                               f"fall")
        found.append((kit.full_name(str(entry["cell"])), parts[0], parts[1], entry["edge"]))
    classes = {f"combinational {edge}" for *_, edge in found}
    missing = [name for name in CLASSES if name not in classes]
    if missing:
        raise FanloadError(f"fanload.toml [ceff.sample] has no arc edge of {', '.join(missing)}")
    return found


def sample_specs(cells: list[str], corner_name: str, lib_dir: Path = Path("build/lib"), netlist_path=None,
                 settings: dict | None = None) -> list[Spec]:
    """The sweep's arc edges: those of the sample on every load, the rest on the two shields."""
    chosen = sample_edges(settings)
    specs = sweep_specs(cells, corner_name, lib_dir, netlist_path)
    named = {(spec.target.name, spec.edge.input, spec.edge.pin, spec.edge.out_edge) for spec in specs}
    for key in chosen:
        if key not in named:
            raise FanloadError(f"fanload.toml [ceff.sample] names {key[0]} {key[1]}->{key[2]} {key[3]}, which is "
                               f"not an arc edge of the swept cells")
    for spec in specs:
        if (spec.target.name, spec.edge.input, spec.edge.pin, spec.edge.out_edge) not in chosen:
            spec.loads = [load for load in spec.loads if load.pi in SHIELDS]
    return specs


DECKS    = ("fanload/decks/csm_*.sp", "fanload/decks/ceff_direct*.sp", "fanload/sta/dcalc*.tcl", "fanload/*.lark")
SAMPLES  = "lib/tt_025C_1v80/*.lib"           # committed Liberty, the tables of the Liberty view
SETTINGS = ("ceff", "corner")                 # tables of fanload.toml that the sweep reads


def imported(path: Path, package: Path) -> set[Path]:
    """Modules of the package that one source file imports, at its top or inside a function."""
    import ast

    found = set()
    here = path.parent
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if not isinstance(node, ast.ImportFrom) or not node.level:
            continue
        base = here
        for _ in range(node.level - 1):
            base = base.parent
        stem = base.joinpath(*node.module.split(".")) if node.module else base
        candidates = [stem.with_suffix(".py"), stem / "__init__.py"]
        candidates += [stem / f"{alias.name}.py" for alias in node.names]
        candidates += [stem / alias.name / "__init__.py" for alias in node.names]
        found |= {candidate for candidate in candidates if candidate.is_file() and package in candidate.parents}
    return found


def source_files(root: Path) -> list[Path]:
    """The Ceff package and every module of fanload that it imports, closed over their own imports, its deck and
    OpenSTA templates, the grammars and the committed Liberty samples."""
    package = root / "fanload"
    todo = sorted((package / "ceff").glob("*.py"))
    seen: set[Path] = set()
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        todo += sorted(imported(path, package) - seen)
    files = seen | {path for pattern in DECKS + (SAMPLES,) for path in root.glob(pattern)}
    return sorted(files)


def sources_digest(root: Path | None = None) -> str:
    """SHA-256 over the names and contents of the Ceff sources, decks and Liberty samples, and the settings that
    the sweep reads."""
    import json
    import tomllib

    root = Path(root or Path(__file__).resolve().parents[2])
    if not (root / "fanload" / "ceff").is_dir():
        raise FanloadError(f"no Ceff sources under {root}")
    digest = hashlib.sha256()
    for path in source_files(root):
        digest.update(path.relative_to(root).as_posix().encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    settings = root / "fanload.toml"
    if not settings.is_file():
        raise FanloadError(f"settings file not found: {settings}")
    with open(settings, "rb") as handle:
        table = tomllib.load(handle)
    digest.update(json.dumps({name: table.get(name) for name in SETTINGS}, sort_keys=True).encode())
    return digest.hexdigest()


def pending_key(spec: Spec) -> str:
    return f"{PENDING_PREFIX}{spec.target.name}/{spec.target.corner.name}/{spec.edge.input}->{spec.edge.pin}/" \
           f"{spec.edge.out_edge}"


def left_out(outcomes: list[Outcome]) -> dict[str, list[Outcome]]:
    """Arc edges with a point past its bound, by pending key, each with its missed points."""
    found: dict[str, list[Outcome]] = {}
    for outcome in outcomes:
        if not outcome.ok:
            found.setdefault(pending_key(outcome.spec), []).append(outcome)
    return found


def unlisted_and_stale(outcomes: list[Outcome], pending: Path) -> tuple[list[str], list[str]]:
    """Missed arc edges with no pending row, and rows of swept arc edges that now pass."""
    from .. import library

    rows = library.pending_keys(pending)
    missed = left_out(outcomes)
    swept = {pending_key(outcome.spec) for outcome in outcomes}
    unlisted = sorted(key for key in missed if key not in rows)
    stale = sorted(key for key in rows if key.startswith(PENDING_PREFIX) and key in swept and key not in missed)
    return unlisted, stale
