# ------------------------------------------------------------------------
# library.py  Characterise, check unseen points, assemble cell results
# ------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import characterize as ch
from . import constraint, discover, interp, kit, lef, liberty, netlist, ngspice, switch, verify
from .model import ArcTables, CellResult, FanloadError, Table

ARC_PREFIX    = "fanload-arc:"
MAXCAP_DIGITS = 6        # decimals of max_capacitance in pF, so a table column lands on it exactly


@dataclass
class ArcReport:
    cell:    str
    arc:     str          # A->X rise
    worst:   verify.Miss | None
    passes:  int          # refinement passes taken
    shape:   tuple[int, int]
    first:   verify.Miss | None = None     # worst before any refinement
    energy:  tuple[float, float, ch.Point] | None = None   # worst midpoint energy error: pJ, %, point

    @property
    def ok(self) -> bool:
        return self.worst is None or self.worst.ratio <= 1.0


@dataclass(frozen=True)
class Attempt:
    """One unseen-point check of a constraint table: 0 on the kit's indices, then one per refinement."""
    number: int
    shape:  tuple[int, int]
    worst:  verify.Miss | None


@dataclass
class Outcome:
    results:  list[CellResult]
    reports:  list[ArcReport] = field(default_factory=list)
    findings: list[str] = field(default_factory=list)
    left_out: list[str] = field(default_factory=list)
    constraints: list = field(default_factory=list)       # (cell, constraint.Found) of every bisection
    attempts: list = field(default_factory=list)          # (cell, table label, [Attempt]) of every constraint table
    searches: dict = field(default_factory=dict)          # constraint bisections: full, narrow and again


@dataclass
class EdgeSet:
    """One arc and output edge: the side-state edges whose slowest is tabled."""
    job:      ch.Job
    arc:      object
    out_edge: str
    edges:    list[ch.ArcEdge]
    index_1:  list[float]
    index_2:  list[float]

    @property
    def label(self) -> str:
        return f"{self.arc.related_pin}->{self.arc.pin} {self.out_edge}"


# ------------------------------------------------------------------------
# Preparation
# ------------------------------------------------------------------------

def prepare(corner_name: str, names: list[str], jobs: int | None,
            netlist_path=None) -> tuple[list[ch.Job], dict]:
    corner = kit.corner(corner_name)
    head = liberty.header(corner_name)
    nominal = float(head.get("nom_voltage", corner.vdd))
    if abs(nominal - corner.vdd) > 1e-9:
        raise FanloadError(f"{corner_name}: fanload.toml gives {corner.vdd} V but the shipped header {nominal} V")
    conds = ch.conditions(head, corner.vdd)
    voltages = liberty.voltage_map(corner_name)
    prepared, grids = [], {}
    for name in names:
        cell = netlist.read_cell(name, netlist_path)
        on_current = switch.cell_on_current(corner, [cell])
        view = discover.discover(cell, set(voltages), on_current)
        refuse(view)
        prepared.append(ch.Job(cell, view, corner, conds, on_current))
        grids[cell.name] = liberty.grid(corner_name, cell.name)
    return prepared, grids


def refuse(view) -> None:
    """Stop on a view that characterisation does not cover yet."""
    if view.findings:
        raise FanloadError(f"{view.cell} has netlist findings: {'; '.join(view.findings)}")
    if view.is_three_state:
        raise FanloadError(f"{view.cell} has a three-state output: three-state arcs are not characterised yet")


def delay_arcs(view) -> list:
    """Arcs with delay tables: every arc but setup, hold and pulse width."""
    return [arc for arc in view.arcs if arc.timing_type not in constraint.KINDS]


def edge_sets(job: ch.Job, grid) -> list[EdgeSet]:
    found = []
    for arc in delay_arcs(job.view):
        axes = grid.delay.get((arc.pin, arc.related_pin))
        if axes is None:
            raise FanloadError(f"{job.cell.name}: the shipped file has no table for {arc.key} to take indices from")
        for out_edge in ("rise", "fall"):
            found.append(EdgeSet(job, arc, out_edge, ch.arc_edges(arc, out_edge, job.view),
                                 ch.index(axes.index_1), ch.index(axes.index_2)))
    return found


# ------------------------------------------------------------------------
# Arc tables
# ------------------------------------------------------------------------

def drop_still(sim: ch.ArcSimulator, sets: list[EdgeSet], findings: list[str]) -> list[EdgeSet]:
    """Side states whose output never moved are findings, not table entries."""
    kept = []
    for item in sets:
        points = ch.grid_points(item.index_1, item.index_2)
        moving = []
        for edge in item.edges:
            moved = [sim.result(item.job, edge, p).delay is not None for p in points]
            if all(moved):
                moving.append(edge)
            elif any(moved):
                raise FanloadError(f"{item.job.cell.name} {edge.label}: the output moved at some grid points only")
            else:
                findings.append(f"{item.job.cell.name}: discovered arc {edge.label} does not toggle in ngspice")
        if moving:
            item.edges = moving
            kept.append(item)
        else:
            findings.append(f"{item.job.cell.name}: arc {item.label} left out, no side state toggles")
    return kept


def midpoint_requests(item: EdgeSet) -> tuple[list, list]:
    points = verify.midpoints(item.index_1, item.index_2)
    return [(item.job, edge, [p for p, _ in points]) for edge in item.edges], points


def check_unseen(sim: ch.ArcSimulator, item: EdgeSet, delay: Table, transition: Table,
                 bound_pct: float = verify.BOUND_PCT, bound_ps: float = verify.BOUND_PS) -> list[verify.Miss]:
    """Every midpoint of the item's indices, simulated, against the given tables; worst first."""
    points = verify.midpoints(item.index_1, item.index_2)
    found_delay, found_transition = [], []
    for point, _ in points:
        results = [sim.result(item.job, edge, point) for edge in item.edges]
        found_delay.append(ch.slowest([r.delay for r in results]))
        found_transition.append(ch.slowest([r.transition for r in results]))
    misses = verify.compare(delay, "delay", points, found_delay, bound_pct, bound_ps)
    misses += verify.compare(transition, "transition", points, found_transition, bound_pct, bound_ps)
    return sorted(misses, key=lambda miss: miss.ratio, reverse=True)


def energy_unseen(sim: ch.ArcSimulator, item: EdgeSet) -> tuple[float, float, ch.Point] | None:
    """Worst error of the energy table at the midpoints the delay check simulated; reported, not gated,
    since the plan gives energy no absolute floor."""
    _, _, energy = ch.build_tables(sim, item.job, item.edges, item.index_1, item.index_2)
    worst = None
    for point, _ in verify.midpoints(item.index_1, item.index_2):
        simulated = ch.slowest([sim.result(item.job, edge, point).energy for edge in item.edges])
        error = interp.lookup(energy, point.transition, point.load) - simulated
        pct = error / abs(simulated) * 100 if simulated else float("inf")
        if worst is None or abs(pct) > abs(worst[1]):
            worst = (error, pct, point)
    return worst


def refine(sim: ch.ArcSimulator, sets: list[EdgeSet], passes: int, bound_pct: float,
           bound_ps: float) -> dict[int, tuple[list[verify.Miss], int, verify.Miss | None]]:
    """Unseen-point check with indices added where it misses, at most passes times."""
    outcome: dict[int, tuple[list[verify.Miss], int, verify.Miss | None]] = {}
    open_sets = list(range(len(sets)))
    for attempt in range(passes + 1):
        requests = [r for k in open_sets for r in midpoint_requests(sets[k])[0]]
        sim.measure(requests, phase="unseen points")
        growing = []
        for k in open_sets:
            item = sets[k]
            delay, transition, _ = ch.build_tables(sim, item.job, item.edges, item.index_1, item.index_2)
            misses = check_unseen(sim, item, delay, transition, bound_pct, bound_ps)
            first = outcome[k][2] if k in outcome else (misses[0] if misses else None)
            outcome[k] = (misses, attempt, first)
            if misses and misses[0].ratio > 1.0 and attempt < passes:
                item.index_1, item.index_2 = verify.refined(item.index_1, item.index_2, misses)
                growing.append(k)
        if not growing:
            break
        sim.measure([(sets[k].job, edge, ch.grid_points(sets[k].index_1, sets[k].index_2))
                     for k in growing for edge in sets[k].edges], phase="unseen points")
        open_sets = growing
    return outcome


# ------------------------------------------------------------------------
# Constraint tables
# ------------------------------------------------------------------------

def midpoint_searches(item: constraint.TableSet, table: Table, bound_pct: float = verify.BOUND_PCT,
                      bound_ps: float = verify.BOUND_PS) -> tuple[list, dict]:
    """Searches at every midpoint of the table's indices. Where the table has one edge, each is bracketed by the
    values that meet the bound against the table, so a bracket that misses is itself a miss; the wider of a pulse
    width's two levels is not known ahead, so those are bisected in full."""
    pairs, brackets = [], {}
    for point, _ in verify.midpoints(item.index_1, item.index_2):
        for search in item.searches([point]):
            pairs.append((item, search))
            if len(item.edges) == 1:
                predicted = interp.lookup(table, point.transition, point.load)
                brackets[(item.job.cell.name, search.key)] = verify.allowed(predicted, bound_pct, bound_ps)
    return pairs, brackets


def constraint_unseen(item: constraint.TableSet, found: dict, table: Table,
                      bound_pct: float = verify.BOUND_PCT, bound_ps: float = verify.BOUND_PS) -> list[verify.Miss]:
    """Every midpoint of the table's indices, bisected, against the table; worst first."""
    points = verify.midpoints(item.index_1, item.index_2)
    simulated = [constraint.value(item, found, point) for point, _ in points]
    return verify.compare(table, item.table, points, simulated, bound_pct, bound_ps)


def refine_constraints(sets: list[constraint.TableSet], bisections, passes: int, bound_pct: float,
                       bound_ps: float) -> list[list[Attempt]]:
    """Unseen-point check of each constraint table, with index values added where it misses, at most passes
    times; bisections measures pairs of set and search and keeps their values in bisections.known."""
    attempts: list[list[Attempt]] = [[] for _ in sets]
    open_sets = list(range(len(sets)))
    for number in range(passes + 1):
        # grid points, after the first attempt the midpoints that missed, then the midpoints of the indices
        bisections.measure([(sets[k], search) for k in open_sets for search in sets[k].searches(sets[k].grid_points())],
                           phase="constraint points")
        tables = {k: constraint.table(sets[k], bisections.known) for k in open_sets}
        pairs, brackets = [], {}
        for k in open_sets:
            more, spans = midpoint_searches(sets[k], tables[k], bound_pct, bound_ps)
            pairs += more
            brackets.update(spans)
        bisections.measure(pairs, phase="constraint points", brackets=brackets)

        growing = []
        for k in open_sets:
            item = sets[k]
            misses = constraint_unseen(item, bisections.known, tables[k], bound_pct, bound_ps)
            attempts[k].append(Attempt(number, (len(item.index_1), len(item.index_2)), misses[0] if misses else None))
            if misses and misses[0].ratio > 1.0 and number < passes:
                item.index_1, item.index_2 = verify.refined(item.index_1, item.index_2, misses)
                growing.append(k)
        open_sets = growing
        if not open_sets:
            break
    return attempts


def bisection_order(sets: list[constraint.TableSet], known: dict) -> list[tuple[str, constraint.Found]]:
    """Every bisection as (cell, found), by cell and arc as the sets give them, rise first, then by point."""
    arcs: dict[tuple, int] = {}
    for item in sets:
        arcs.setdefault((item.job.cell.name, item.arc.timing_type, item.arc.pin), len(arcs))

    def order(pair):
        (cell, key), found = pair
        search = found.search
        return (arcs[(cell, key[0], key[1])], search.edge != "rise", search.related,
                -1.0 if search.constrained is None else search.constrained)

    return [(cell, found) for (cell, _), found in sorted(known.items(), key=order)]


def constraint_key(cell: str, corner_name: str, arc) -> str:
    """Key of a left-out constraint arc in signoff/pending."""
    return f"{ARC_PREFIX}{cell}/{corner_name}/{arc.related_pin}->{arc.pin}/{arc.timing_type}"


def place(miss: verify.Miss) -> str:
    """Where a constraint table's miss lies, in words."""
    at = f"{miss.point.transition:g} ns" + ("" if miss.point.load is None else f" by {miss.point.load:g} ns")
    return f"{miss.table} {miss.error * 1e3:+.2f} ps at {at} ({miss.ratio:.2f} of the bound)"


def constraints_left_out(sets: list[constraint.TableSet], attempts: list[list[Attempt]],
                         corner_name: str) -> dict[int, str]:
    """Rows of the constraint arcs with a table that still misses after its last refinement, by arc."""
    rows: dict[int, list[str]] = {}
    for item, tried in zip(sets, attempts):
        last = tried[-1]
        if last.worst is not None and last.worst.ratio > 1.0:
            rows.setdefault(id(item.arc), [constraint_key(item.job.cell.name, corner_name, item.arc)]).append(
                f"{place(last.worst)} after {last.number} refinements")
    return {arc: f"{key}  unseen-point error {'; '.join(misses)}" for arc, (key, *misses) in rows.items()}


def arcs_left_out(jobs: list[ch.Job], sets: list[EdgeSet], missed: dict[int, list[str]],
                  corner_name: str) -> list[str]:
    """Rows of the arcs that miss an unseen point or lack a table of either output edge, each with its reason."""
    rows = []
    for job in jobs:
        for arc in delay_arcs(job.view):
            if id(arc) in missed:
                reason = "unseen-point error " + "; ".join(missed[id(arc)])
            elif sum(1 for item in sets if item.arc is arc) < 2:
                reason = "an output edge has no side state that toggles in ngspice"
            else:
                continue
            rows.append(f"{arc_key(job.cell.name, corner_name, arc)}  {reason}")
    return rows


# ------------------------------------------------------------------------
# Pin figures
# ------------------------------------------------------------------------

def maxcap_requests(sim: ch.ArcSimulator, item: EdgeSet, limit: float) -> list[ngspice.Run]:
    runs = []
    fastest = item.index_1[0]
    for edge in item.edges:
        row = [sim.result(item.job, edge, ch.Point(fastest, y)).transition for y in item.index_2]
        low, high = ch.crossing_load(Table([fastest], item.index_2, [row]), 0, limit)
        runs.append(ch.maxcap_run(item.job, edge, fastest, low, high, limit))
    return runs


def arc_key(cell: str, corner_name: str, arc) -> str:
    """Key of a left-out arc in signoff/pending."""
    return f"{ARC_PREFIX}{cell}/{corner_name}/{arc.related_pin}->{arc.pin}"


def find_max_capacitance(sim: ch.ArcSimulator, sets: list[EdgeSet], grids: dict,
                         jobs: int | None) -> dict[tuple[str, str], float]:
    """Least load over every arc edge and side state where the transition reaches max_transition."""
    runs, meta = [], []
    for item in sets:
        grid = grids[item.job.cell.name]
        if item.arc.pin not in grid.max_transition:
            raise FanloadError(f"{item.job.cell.name}: the shipped file gives no max_transition for {item.arc.pin}")
        limit = grid.max_transition[item.arc.pin]
        for run in maxcap_requests(sim, item, limit):
            runs.append(run)
            meta.append((item.job.cell.name, item.arc.pin, limit, item.job.conds.derate, run.name))
    crossings: dict[tuple[str, str], list[float]] = {}
    beyond: dict[tuple[str, str], list[tuple[float, str]]] = {}
    for (cell, pin, limit, derate, name), results in zip(meta, ngspice.run(runs, jobs=jobs, phase="max_capacitance")):
        try:
            load = ch.bisection_result(results, limit, derate)
        except FanloadError as error:
            raise FanloadError(f"{cell} {pin}: {error}; see the deck {name}") from None
        if load is None:
            beyond.setdefault((cell, pin), []).append((results["high"] * 1e12, name))
        else:
            crossings.setdefault((cell, pin), []).append(round(load, MAXCAP_DIGITS))
    return least_crossing(crossings, beyond)


def least_crossing(crossings: dict, beyond: dict) -> dict[tuple[str, str], float]:
    """Least crossing per output; an edge still under the limit at its bracket's top must lie past it."""
    found = {}
    for key in set(crossings) | set(beyond):
        if key not in crossings:
            raise FanloadError(f"{key[0]} {key[1]}: no arc edge reached max_transition within its bracket; "
                               f"see the deck {beyond[key][0][1]}")
        least = min(crossings[key])
        for top, name in beyond.get(key, []):
            if top < least:
                raise FanloadError(f"{key[0]} {key[1]}: an arc edge is still under max_transition at {top:.4g} pF, "
                                   f"below the least crossing {least:.4g} pF; see the deck {name}")
        found[key] = least
    return found


def extend_to_max_capacitance(sim: ch.ArcSimulator, sets: list[EdgeSet], maxcap: dict) -> None:
    """Adds max_capacitance as a simulated last load where it lies past the kit's last load."""
    grown = []
    for item in sets:
        load = maxcap.get((item.job.cell.name, item.arc.pin))
        if load is not None and load > item.index_2[-1]:
            item.index_2 = item.index_2 + [load]
            grown.append(item)
    sim.measure([(item.job, edge, [ch.Point(x, item.index_2[-1]) for x in item.index_1])
                 for item in grown for edge in item.edges], phase="max_capacitance")


def characterise(corner_name: str, names: list[str], jobs: int | None = None, netlist_path=None) -> Outcome:
    settings = kit.settings().get("verify", {})
    bound_pct = float(settings.get("bound_pct", verify.BOUND_PCT))
    bound_ps = float(settings.get("bound_ps", verify.BOUND_PS))
    passes = int(settings.get("refine_passes", 2))
    constraint_passes = int(settings.get("constraint_passes", 3))
    if bound_pct > verify.BOUND_PCT or bound_ps > verify.BOUND_PS:
        raise FanloadError("fanload.toml may not widen the unseen-point bound")

    prepared, grids = prepare(corner_name, names, jobs, netlist_path)
    sim = ch.ArcSimulator(jobs)
    outcome = Outcome(results=[])

    # grid points, pin capacitance and leakage
    sets = [s for job in prepared for s in edge_sets(job, grids[job.cell.name])]
    extra, meta = [], []
    for job in prepared:
        load = min(min(item.index_2) for item in sets if item.job is job) if delay_arcs(job.view) else 0.0005
        for pin in job.view.inputs:
            run, labels = ch.pincap_run(job, pin, load)
            extra.append(run)
            meta.append(("pincap", job, pin, labels))
        run, vectors = ch.leakage_run(job)
        extra.append(run)
        meta.append(("leakage", job, None, vectors))

    # setup, hold and pulse width of a latch, a bisection deck per point of the kit's indices
    constraint_sets = [item for job in prepared if job.view.latch
                       for item in constraint.table_sets(job, grids[job.cell.name])]
    bisections = constraint.Bisections(jobs)
    planned = bisections.prepare([(item, search) for item in constraint_sets
                                  for search in item.searches(item.grid_points())])

    sim.measure([(s.job, edge, ch.grid_points(s.index_1, s.index_2)) for s in sets for edge in s.edges],
                phase="tables")
    extra_results = ngspice.run([run for _, run, _, _ in planned] + extra, jobs=jobs,
                                phase="constraints, pin capacitance and leakage")
    bisections.take(planned, extra_results[:len(planned)])
    extra_results = extra_results[len(planned):]
    sets = drop_still(sim, sets, outcome.findings)

    # max_capacitance from the fastest input, a simulated table column where it lies past the last load
    maxcap = find_max_capacitance(sim, sets, grids, jobs)
    extend_to_max_capacitance(sim, sets, maxcap)

    # unseen points and refinement
    checked = refine(sim, sets, passes, bound_pct, bound_ps)
    missed_arcs = {}
    for k, item in enumerate(sets):
        misses, attempt, first = checked[k]
        report = ArcReport(item.job.cell.name, item.label, misses[0] if misses else None, attempt,
                           (len(item.index_1), len(item.index_2)), first, energy_unseen(sim, item))
        outcome.reports.append(report)
        if not report.ok:
            worst = report.worst
            missed_arcs.setdefault(id(item.arc), []).append(
                f"{item.out_edge} {worst.table} {worst.error * 1e3:+.2f} ps at {worst.point.transition} ns, "
                f"{worst.point.load} pF ({worst.ratio:.2f} of the bound)")
    good = [item for item in sets if id(item.arc) not in missed_arcs]
    outcome.left_out += arcs_left_out(prepared, sets, missed_arcs, corner_name)

    # constraint tables refined where a midpoint misses; an arc that still misses is left out
    attempts = refine_constraints(constraint_sets, bisections, constraint_passes, bound_pct, bound_ps)
    missed_constraints = constraints_left_out(constraint_sets, attempts, corner_name)
    outcome.left_out += list(missed_constraints.values())
    constraints = {}
    for item, tried in zip(constraint_sets, attempts):
        name = item.job.cell.name
        outcome.attempts.append((name, item.label, tried))
        outcome.reports.append(ArcReport(name, item.label, tried[-1].worst, tried[-1].number,
                                         tried[-1].shape, tried[0].worst))
        if id(item.arc) not in missed_constraints:
            constraints.setdefault(name, []).append(item)
    constraints = {name: constraint.tables(items, bisections.known) for name, items in constraints.items()}
    outcome.constraints = bisection_order(constraint_sets, bisections.known)
    outcome.searches = dict(bisections.counts)

    # cell results
    figures: dict[str, dict] = {job.cell.name: {"capacitance": {}, "leakage": []} for job in prepared}
    for (kind, job, pin, labels), results in zip(meta, extra_results):
        if job.view.latch:
            vectors = [{**vector, pin: 0 if edge == "rise" else 1} for edge, vector in labels] if kind == "pincap" \
                else labels
            ch.check_states(job.view, results, vectors, job.conds.vdd, f"{job.cell.name} {kind} {pin or ''}".strip())
        if kind == "pincap":
            figures[job.cell.name]["capacitance"][pin] = ch.pin_capacitance(results, labels, job.conds.vdd)
        else:
            voltages = job.view.rail_voltages(job.conds.vdd)
            state_pin = ch.latch_output(job.view) if job.view.latch else ""
            figures[job.cell.name]["leakage"] = ch.leakage_power(results, labels, voltages, state_pin)

    for job in prepared:
        name = job.cell.name
        tables: dict[int, ArcTables] = {}
        for item in good:
            if item.job is not job:
                continue
            delay, transition, energy = ch.build_tables(sim, job, item.edges, item.index_1, item.index_2)
            entry = tables.setdefault(id(item.arc), ArcTables(item.arc))
            setattr(entry, f"cell_{item.out_edge}", delay)
            setattr(entry, f"{item.out_edge}_transition", transition)
            setattr(entry, f"{item.out_edge}_power", energy)
        grid = grids[name]
        outcome.results.append(CellResult(
            view=job.view, corner=corner_name, area=lef.area(name),
            capacitance=figures[name]["capacitance"], leakage=figures[name]["leakage"],
            max_transition=dict(grid.max_transition),
            max_capacitance={pin: load for (cell, pin), load in maxcap.items()
                             if cell == name and any(item.job is job and item.arc.pin == pin for item in good)},
            arcs=[t for t in tables.values() if t.cell_rise is not None and t.cell_fall is not None],
            findings=[f for f in outcome.findings if f.startswith(name)],
            constraints=constraints.get(name, [])))
    return outcome


# ------------------------------------------------------------------------
# Unseen points of a written library
# ------------------------------------------------------------------------

def written_constraints(job: ch.Job, path, load: float, omitted: list[str],
                        corner_name: str) -> list[tuple[constraint.TableSet, Table]]:
    """Every constraint table written for the cell's constraint arcs, each with the searches behind it on the
    written indices; an arc left out is passed over, any other arc must have its tables."""
    written = verify.read_written(path, job.cell.name, verify.CONSTRAINT_KINDS)
    found = []
    for arc in constraint.constraint_arcs(job.view):
        if constraint_key(job.cell.name, corner_name, arc) in omitted:
            continue
        matches = [w for w in written if (w.pin, w.related_pin, w.timing_type) == (arc.pin, arc.related_pin,
                                                                                       arc.timing_type)]
        if len(matches) != 1:
            raise FanloadError(f"{path}: {len(matches)} timing groups for {arc.key} {arc.timing_type}")
        pulse = constraint.KINDS[arc.timing_type] == "pulse"
        kinds = ("rise_constraint",) if pulse else verify.CONSTRAINT_KINDS
        if sorted(matches[0].tables) != sorted(kinds):
            raise FanloadError(f"{path}: {arc.key} {arc.timing_type} has {', '.join(sorted(matches[0].tables))}, "
                               f"not {', '.join(kinds)}")
        for kind in kinds:
            table = matches[0].tables[kind]
            edges = ("rise", "fall") if pulse else (kind.split("_")[0],)
            found.append((constraint.TableSet(job, arc, kind, edges, list(table.index_1), list(table.index_2),
                                              load), table))
    return found


def check_constraints(checks: list[tuple[constraint.TableSet, Table]],
                      bisections) -> list[tuple[constraint.TableSet, list[verify.Miss]]]:
    """Every midpoint of each written constraint table, bisected, against the table; worst first per table."""
    pairs, brackets = [], {}
    for item, table in checks:
        more, spans = midpoint_searches(item, table)
        pairs += more
        brackets.update(spans)
    bisections.measure(pairs, phase="unseen points", brackets=brackets)
    return [(item, constraint_unseen(item, bisections.known, table)) for item, table in checks]


def check_written(corner_name: str, names: list[str], lib_dir, jobs: int | None = None,
                  netlist_path=None) -> tuple[list[ArcReport], list[str], list[str]]:
    """Worst unseen-point error of every table written, loads no table covers, and the arcs left out."""
    # a cell left out for its ring is checked in its own file all the same
    paths = {name: liberty.cell_file(Path(lib_dir) / corner_name, kit.full_name(name)) for name in names}
    omitted = [key for path in paths.values() for key in read_omitted(path)]

    prepared, grids = prepare(corner_name, names, jobs, netlist_path)
    sim = ch.ArcSimulator(jobs)
    checks, uncovered, constraint_checks = [], [], []
    for job, path in zip(prepared, paths.values()):
        written = verify.read_written(path, job.cell.name)
        uncovered += [f"{job.cell.name} {text}" for text in verify.beyond_tables(written)]
        for arc in delay_arcs(job.view):
            if arc_key(job.cell.name, corner_name, arc) in omitted:
                continue
            matches = [w for w in written if w.pin == arc.pin and w.related_pin == arc.related_pin
                       and w.timing_sense == arc.timing_sense]
            if len(matches) != 1:
                raise FanloadError(f"{path}: {len(matches)} timing groups for {arc.key} {arc.timing_sense}")
            for out_edge in ("rise", "fall"):
                delay = matches[0].tables.get(f"cell_{out_edge}")
                transition = matches[0].tables.get(f"{out_edge}_transition")
                if delay is None or transition is None:
                    raise FanloadError(f"{path}: {arc.key} has no {out_edge} delay or transition table")
                if (delay.index_1, delay.index_2) != (transition.index_1, transition.index_2):
                    raise FanloadError(f"{path}: {arc.key} {out_edge} delay and transition indices differ")
                item = EdgeSet(job, arc, out_edge, ch.arc_edges(arc, out_edge, job.view), delay.index_1,
                               delay.index_2)
                checks.append((item, delay, transition))
        if job.view.latch:
            load = constraint.constraint_load(job.view, grids[job.cell.name])
            constraint_checks += written_constraints(job, path, load, omitted, corner_name)

    sim.measure([r for item, _, _ in checks for r in midpoint_requests(item)[0]], phase="unseen points")
    reports = []
    for item, delay, transition in checks:
        misses = check_unseen(sim, item, delay, transition)
        reports.append(ArcReport(item.job.cell.name, item.label, misses[0] if misses else None, 0,
                                 (len(item.index_1), len(item.index_2))))
    for item, misses in check_constraints(constraint_checks, constraint.Bisections(jobs)):
        reports.append(ArcReport(item.job.cell.name, item.label, misses[0] if misses else None, 0,
                                 (len(item.index_1), len(item.index_2))))
    return reports, uncovered, omitted


# ------------------------------------------------------------------------
# Arcs left out
# ------------------------------------------------------------------------

def omitted_path(lib_path) -> Path:
    return Path(lib_path).with_suffix(".omitted")


def write_omitted(lib_dir, corner_name: str, outcome: Outcome) -> None:
    """One file per written cell listing its arcs left out, empty when none is."""
    for result in outcome.results:
        rows = [row for row in outcome.left_out if row.startswith(f"{ARC_PREFIX}{result.view.cell}/")]
        path = omitted_path(Path(lib_dir) / corner_name / f"{result.view.cell}.lib")
        path.write_text("".join(row + "\n" for row in rows))


def read_omitted(lib_path) -> list[str]:
    path = omitted_path(lib_path)
    if not path.is_file():
        raise FanloadError(f"list of arcs left out not found: {path} (fanload lib writes it)")
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip()]


def pending_keys(pending_path) -> set[str]:
    """Keys of every row of the pending list."""
    path = Path(pending_path)
    if not path.is_file():
        raise FanloadError(f"pending list not found: {path}")
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def unlisted(keys: list[str], pending_path) -> list[str]:
    """Keys of arcs left out that have no row in the pending list."""
    listed = pending_keys(pending_path)
    return [key for key in keys if key not in listed]
