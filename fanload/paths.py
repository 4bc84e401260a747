# ------------------------------------------------------------------------
# paths.py  Timed chains in ngspice, fanload and OpenSTA
# ------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import characterize as ch
from . import ceff, deck, interp, kit, logic, ngspice, ring, sta, verify
from .model import Cell, FanloadError, Table

BOUND_PCT      = ring.BOUND_PCT   # a whole timed path against ngspice (specification)
STOP_PATHS     = 3          # predicted path delays run after the input edge
STOP_ROUND     = 0.5e-9     # s, stop times rounded up to this, so small changes of a prediction keep the deck
FINE_STEP      = 1e-12      # s, largest time step of a chain run
PATH_MATCH     = 1e-3       # share by which the measured path may differ from its stages' sum
INPUT_MATCH    = 1e-2       # share by which the input ramp's measured transition may differ from the case's
READ_BACK_NS   = 2e-6       # ns, an OpenSTA figure against the value it must reproduce (six printed digits)
STA_FOLDER     = Path("build/sta/paths")
EDGES          = ("rise", "fall")
INPUT_PORT     = "in"
OUTPUT_PORT    = "out"


# ------------------------------------------------------------------------
# Chains and wire sets
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class StageSpec:
    """One cell of a chain with the arc it times and its side inputs tied."""
    cell:   str
    input:  str
    output: str
    side:   tuple = ()           # ((pin, level), ...), sorted

    @property
    def label(self) -> str:
        side = " ".join(f"{name}={value}" for name, value in self.side)
        return f"{kit.short_name(self.cell)} {self.input}->{self.output}" + (f" [{side}]" if side else "")


@dataclass(frozen=True)
class Chain:
    name:       str
    stages:     tuple[StageSpec, ...]
    load:       float = 0.0              # fF fixed at the last output
    next:       StageSpec | None = None  # a cell whose input the last output drives
    transition: float | None = None      # ns at the input; default the middle of the kit's index

    @property
    def end_text(self) -> str:
        if self.next is not None:
            return f"the input {self.next.input} of {kit.short_name(self.next.cell)}"
        return f"a fixed {self.load:g} fF"


@dataclass(frozen=True)
class WireSet:
    """The wire of every net of a chain: a lumped capacitance or a pi, and at most one net with the strong shield."""
    name:   str
    lumped: float | None = None          # fF per net
    pi:     ceff.Pi | None = None
    shield: int | None = None            # net, 1 for the first stage's output

    @property
    def kind(self) -> str:
        return "lumped" if self.lumped is not None else "pi"

    @property
    def opensta_gated(self) -> bool:
        """OpenSTA on SPEF is held to the bound on lumped wires and plain pi sets; a shielded net is its own Ceff."""
        return self.shield is None

    def net(self, number: int) -> ceff.Pi:
        """The wire of net number (1 for the first stage's output) as a pi; a lumped wire has no resistance."""
        if self.shield is not None and number == self.shield:
            return ceff.STRONG_SHIELD
        if self.lumped is not None:
            return ceff.Pi(self.lumped, 0.0, 0.0)
        return self.pi

    @property
    def text(self) -> str:
        if self.lumped is not None:
            return f"{self.lumped:g} fF lumped per net"
        text = f"pi of {self.pi.text} per net"
        if self.shield is not None:
            text += f", net {self.shield} the strong shield ({ceff.STRONG_SHIELD.text})"
        return text


def _arc(text, where: str) -> tuple[str, str]:
    parts = str(text).split(":")
    if len(parts) != 2 or not all(part.strip() for part in parts):
        raise FanloadError(f"{where}: arc {text!r} must be INPUT:OUTPUT, as A:X")
    return parts[0].strip(), parts[1].strip()


def _stage(entry, where: str) -> StageSpec:
    if not isinstance(entry, dict) or "cell" not in entry or "arc" not in entry or set(entry) - {"cell", "arc", "side"}:
        raise FanloadError(f"{where}: a stage takes cell, arc and side only, and needs cell and arc")
    side = entry.get("side", {})
    if not isinstance(side, dict):
        raise FanloadError(f"{where}: side must be a table of pin levels, as {{ SLEEP = 0 }}")
    for pin, level in side.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise FanloadError(f"{where}: side input {pin} is {level!r}, not 0 or 1")
    input_pin, output = _arc(entry["arc"], where)
    if input_pin in side:
        raise FanloadError(f"{where}: the switching input {input_pin} is also tied as a side input")
    return StageSpec(str(entry["cell"]), input_pin, output, tuple(sorted(side.items())))


def _number(value, where: str, least: float = 0.0) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
        raise FanloadError(f"{where}: {value!r} must be a number of at least {least:g}")
    return float(value)


def settings_chains(settings: dict | None = None) -> list[Chain]:
    """The chains of fanload.toml, [[paths.chain]]."""
    entries = (kit.settings() if settings is None else settings).get("paths", {}).get("chain", [])
    if not entries:
        raise FanloadError("fanload.toml names no [[paths.chain]]")
    chains = []
    for number, entry in enumerate(entries, start=1):
        where = f"fanload.toml [[paths.chain]] {entry.get('name', number) if isinstance(entry, dict) else number}"
        if not isinstance(entry, dict) or set(entry) - {"name", "stages", "load", "next", "transition"}:
            raise FanloadError(f"{where}: a chain takes name, stages, and load or next, and transition")
        if "name" not in entry or not str(entry["name"]).isidentifier():
            raise FanloadError(f"{where}: a chain needs a name of letters, digits and underscores")
        stages = entry.get("stages")
        if not isinstance(stages, list) or not stages:
            raise FanloadError(f"{where}: stages must list at least one stage")
        if ("load" in entry) == ("next" in entry):
            raise FanloadError(f"{where}: the last stage drives either a fixed load (fF) or the next cell's input")
        transition = None
        if "transition" in entry:
            transition = _number(entry["transition"], f"{where} transition")
            if transition <= 0:
                raise FanloadError(f"{where}: transition must be positive")
        chains.append(Chain(
            str(entry["name"]), tuple(_stage(item, f"{where} stage {k}") for k, item in enumerate(stages, start=1)),
            _number(entry["load"], f"{where} load") if "load" in entry else 0.0,
            _stage(entry["next"], f"{where} next") if "next" in entry else None, transition))
    names = [chain.name for chain in chains]
    if len(set(names)) != len(names):
        raise FanloadError("fanload.toml [[paths.chain]] names a chain twice")
    return chains


def settings_wires(settings: dict | None = None) -> list[WireSet]:
    """The wire sets of fanload.toml, [[paths.wires]]."""
    entries = (kit.settings() if settings is None else settings).get("paths", {}).get("wires", [])
    if not entries:
        raise FanloadError("fanload.toml names no [[paths.wires]]")
    sets = []
    for number, entry in enumerate(entries, start=1):
        where = f"fanload.toml [[paths.wires]] {entry.get('name', number) if isinstance(entry, dict) else number}"
        if not isinstance(entry, dict) or "name" not in entry or set(entry) - {"name", "lumped", "pi", "shield"}:
            raise FanloadError(f"{where}: a wire set takes name, and lumped or pi, and shield")
        if ("lumped" in entry) == ("pi" in entry):
            raise FanloadError(f"{where}: give lumped (fF per net) or pi ([C1 fF, R kohm, C2 fF]), not both")
        lumped, pi = None, None
        if "lumped" in entry:
            lumped = _number(entry["lumped"], f"{where} lumped")
        else:
            values = entry["pi"]
            if not isinstance(values, list) or len(values) != 3:
                raise FanloadError(f"{where}: pi must be [C1 fF, R kohm, C2 fF]")
            pi = ceff.Pi(*(_number(value, f"{where} pi") for value in values))
            if pi.r <= 0 or pi.c2 <= 0:
                raise FanloadError(f"{where}: a pi needs a resistance and a far capacitance; give lumped instead")
        shield = None
        if "shield" in entry:
            shield = entry["shield"]
            if isinstance(shield, bool) or not isinstance(shield, int) or shield < 1:
                raise FanloadError(f"{where}: shield names a net by its number, 1 for the first stage's output")
        sets.append(WireSet(str(entry["name"]), lumped, pi, shield))
    names = [item.name for item in sets]
    if len(set(names)) != len(names):
        raise FanloadError("fanload.toml [[paths.wires]] names a wire set twice")
    return sets


def chosen(items: list, names: list[str] | None, kind: str) -> list:
    """The items named, in the order given; every item where no name is given."""
    if not names:
        return list(items)
    known = {item.name: item for item in items}
    missing = [name for name in names if name not in known]
    if missing:
        raise FanloadError(f"no {kind} {', '.join(missing)} in fanload.toml; it names {', '.join(known)}")
    return [known[name] for name in names]


# ------------------------------------------------------------------------
# Tables of each stage, read from the written Liberty
# ------------------------------------------------------------------------

@dataclass
class StageTables:
    spec:            StageSpec
    sense:           str                 # positive_unate or negative_unate
    cell_rise:       Table
    cell_fall:       Table
    rise_transition: Table
    fall_transition: Table
    source:          str
    tied:            list[str] = field(default_factory=list)   # side inputs with an arc of their own to the output

    def out_edge(self, in_edge: str) -> str:
        return in_edge if self.sense == "positive_unate" else ch.opposite(in_edge)


def _pins(group) -> dict:
    return {verify.text_value(pin.args[0]): pin for pin in group.get_groups("pin")}


def sensitised_sense(function: str, spec: StageSpec, inputs: list[str], where: str) -> str:
    """The arc's sense from the output function under the side inputs; a side state that blocks the arc fails."""
    expression = logic.parse(function)
    untied = sorted(set(inputs) - {spec.input} - {pin for pin, _ in spec.side})
    if untied:
        raise FanloadError(f"{where}: side input {', '.join(untied)} is not tied; the arc {spec.input}->"
                           f"{spec.output} needs every other input at a level")
    unknown = sorted({pin for pin, _ in spec.side} - set(inputs))
    if unknown:
        raise FanloadError(f"{where}: {', '.join(unknown)} is no input pin of the cell")
    vector = dict(spec.side)
    low = expression.evaluate({**vector, spec.input: 0})
    high = expression.evaluate({**vector, spec.input: 1})
    if low == high:
        side = ", ".join(f"{pin} at {level}" for pin, level in spec.side)
        raise FanloadError(f"{where}: with {side or 'no side input'} the output {spec.output} stays at {low}, so "
                           f"pin {spec.input} cannot switch it; the side inputs do not sensitise the arc")
    return "positive_unate" if high else "negative_unate"


def read_stage(path: Path, spec: StageSpec) -> StageTables:
    """Delay and transition tables of one stage's arc under its side state, from a written Liberty file."""
    group = verify.written_cell(path, [spec.cell])
    where = f"{spec.cell} in {path}"
    pins = _pins(group)
    directions = {name: verify.text_value(pin["direction"]) if "direction" in pin else ""
                  for name, pin in pins.items()}
    inputs = sorted(name for name, direction in directions.items() if direction == "input")
    if spec.input not in inputs:
        raise FanloadError(f"{where}: pin {spec.input} is no input; inputs are {', '.join(inputs) or 'none'}")
    if directions.get(spec.output) != "output":
        raise FanloadError(f"{where}: pin {spec.output} is no output")
    output = pins[spec.output]
    if "function" not in output:
        raise FanloadError(f"{where}: output {spec.output} has no function")
    sense = sensitised_sense(verify.text_value(output["function"]), spec, inputs, where)

    # the timing group whose when holds under the side state, or the one group without when
    timings = [timing for timing in output.get_groups("timing")
               if "related_pin" in timing and verify.text_value(timing["related_pin"]) == spec.input]
    side = dict(spec.side)
    matched = []
    for timing in timings:
        if "when" not in timing:
            matched.append(timing)
        elif logic.parse(verify.text_value(timing["when"])).evaluate({**side, spec.input: 0}):
            matched.append(timing)
    if len(matched) != 1:
        raise FanloadError(f"{where}: {len(matched)} timing groups {spec.input}->{spec.output} hold under the side "
                           f"state; a stage takes one")
    timing = matched[0]
    written = verify.text_value(timing["timing_sense"]) if "timing_sense" in timing else ""
    if written != sense:
        raise FanloadError(f"{where}: the arc {spec.input}->{spec.output} is written {written or 'without a sense'}, "
                           f"but its function under the side state is {sense}")
    tables = ring.delay_tables(timing, f"{spec.input}->{spec.output}", where)
    tied = sorted({verify.text_value(item["related_pin"]) for item in output.get_groups("timing")
                   if "related_pin" in item} - {spec.input})
    return StageTables(spec, sense, tables["cell_rise"], tables["cell_fall"], tables["rise_transition"],
                       tables["fall_transition"], str(path), tied)


def pin_capacitance(path: Path, cell: str, pin: str) -> dict[str, float]:
    """rise_capacitance and fall_capacitance of an input pin in pF, by the edge the pin sees."""
    group = verify.written_cell(path, [cell])
    pins = _pins(group)
    where = f"pin {pin} of {cell} in {path}"
    if pin not in pins:
        raise FanloadError(f"{where} not found")
    return {edge: ring.capacitance_of(pins[pin], f"{edge}_capacitance", where) for edge in EDGES}


@dataclass
class ChainTables:
    chain:  Chain
    stages: list[StageTables]
    loads:  list[dict[str, float]]       # pF that each stage's output drives besides its wire, by output edge


def chain_tables(chain: Chain, path: Path) -> ChainTables:
    """Every stage's tables and the pin load on every net: the next stage's input, or the chain's end."""
    stages = [read_stage(path, spec) for spec in chain.stages]
    if chain.next is not None:
        read_stage(path, chain.next)
    loads = []
    for k in range(len(stages)):
        following = chain.stages[k + 1] if k + 1 < len(stages) else chain.next
        if following is None:
            loads.append({edge: chain.load * 1e-3 for edge in EDGES})
        else:
            loads.append(pin_capacitance(path, following.cell, following.input))
    return ChainTables(chain, stages, loads)


def middle_transition(chain: Chain, corner_name: str, tables: ChainTables) -> float:
    """The chain's input transition: given, or the middle of the kit's index of the first arc."""
    from . import liberty

    if chain.transition is not None:
        return chain.transition
    first = chain.stages[0]
    axes = liberty.grid(corner_name, first.cell).delay.get((first.output, first.input))
    if axes is None:
        raise FanloadError(f"{first.cell}: the shipped file has no table for {first.input}->{first.output}; "
                           f"give the chain a transition")
    index = ch.index(axes.index_1)
    return index[len(index) // 2]


# ------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    chain:      Chain
    wires:      WireSet
    in_edge:    str                      # edge at the chain's input
    transition: float                    # ns

    @property
    def label(self) -> str:
        return f"{self.chain.name}, {self.wires.name}, input {self.in_edge}"

    @property
    def key(self) -> str:
        return f"{self.chain.name}/{self.wires.name}/{self.in_edge}"


@dataclass(frozen=True)
class StageFigures:
    """One stage: its delay from its input pin to its output pin and its wire to the next input, in ns."""
    in_edge:    str
    out_edge:   str
    delay:      float
    wire:       float
    transition: float | None             # at the far end, the next stage's input
    method:     str = ""                 # tables, Ceff model, ngspice or OpenSTA
    outside:    tuple[str, ...] = ()     # table lookups past their indices


def path_delay(stages: list[StageFigures]) -> float:
    return sum(stage.delay + stage.wire for stage in stages)


@dataclass(frozen=True)
class PiRequest:
    """A stage that drives a pi wire, for the Ceff model."""
    spec:       StageSpec
    out_edge:   str
    transition: float
    pi:         ceff.Pi


def stage_pi(case: Case, tables: ChainTables, k: int, out_edge: str) -> ceff.Pi:
    """Net k + 1 as a pi in fF and kohm, the pin load of its far end added to C2 (to C1 where lumped)."""
    wire = case.wires.net(k + 1)
    pin = tables.loads[k][out_edge] * 1e3
    if wire.lumped:
        return ceff.Pi(wire.total + pin, 0.0, 0.0)
    return ceff.Pi(wire.c1, wire.r, wire.c2 + pin)


def predict(cases: list[Case], tables: dict[str, ChainTables], solver=None) -> list[list[StageFigures]]:
    """Stage by stage through every case: lumped nets from the tables, pi nets through the solver (the Ceff
    model), each stage's input transition the far-end transition of the stage before."""
    found: list[list[StageFigures]] = [[] for _ in cases]
    edges = [case.in_edge for case in cases]
    given = [case.transition for case in cases]
    for k in range(max(len(case.chain.stages) for case in cases)):
        requests, owners = [], []
        for n, case in enumerate(cases):
            found_tables = tables[case.chain.name]
            if k >= len(found_tables.stages):
                continue
            stage = found_tables.stages[k]
            out_edge = stage.out_edge(edges[n])
            pi = stage_pi(case, found_tables, k, out_edge)
            if pi.lumped:
                load = pi.total * 1e-3
                delay = interp.lookup(getattr(stage, f"cell_{out_edge}"), given[n], load)
                transition = interp.lookup(getattr(stage, f"{out_edge}_transition"), given[n], load)
                if not math.isfinite(transition) or transition <= 0:
                    raise FanloadError(f"{case.label}: stage {k + 1} ({stage.spec.label}) gives a {out_edge} "
                                       f"transition of {transition:g} ns at {given[n]:g} ns and {load:g} pF")
                outside = (ring.outside_notes(getattr(stage, f"cell_{out_edge}"), f"cell_{out_edge}", given[n], load)
                           + ring.outside_notes(getattr(stage, f"{out_edge}_transition"), f"{out_edge}_transition",
                                                given[n], load))
                found[n].append(StageFigures(edges[n], out_edge, delay, 0.0, transition, "tables", tuple(outside)))
            else:
                requests.append(PiRequest(stage.spec, out_edge, given[n], pi))
                owners.append(n)
        if requests:
            if solver is None:
                raise FanloadError("a pi wire needs the Ceff model, which needs the kit's cells and build/lib")
            for n, request, figures in zip(owners, requests, solver(requests)):
                found[n].append(StageFigures(edges[n], request.out_edge, figures.near_delay,
                                             figures.far_delay - figures.near_delay, figures.far_slew, "Ceff model"))
        for n, case in enumerate(cases):
            if k < len(case.chain.stages):
                edges[n], given[n] = found[n][k].out_edge, found[n][k].transition
    return found


class CeffSolver:
    """Pi stages through fanload's Ceff model: the driver measured in ngspice, the pi solved in scipy."""

    def __init__(self, corner_name: str, lib_dir: Path = Path("build/lib"), netlist_path=None,
                 jobs: int | None = None):
        self.corner_name = corner_name
        self.lib_dir = lib_dir
        self.netlist_path = netlist_path
        self.jobs = jobs
        self.specs: dict[tuple, ceff.Spec] = {}
        self.solves = 0

    def spec(self, stage: StageSpec, out_edge: str) -> ceff.Spec:
        key = (stage, out_edge)
        if key not in self.specs:
            found = [spec for spec in ceff.specs_for(stage.cell, self.corner_name, [], self.lib_dir,
                                                     self.netlist_path, arcs=[(stage.input, stage.output)],
                                                     edges=(out_edge,))
                     if spec.edge.side == stage.side]
            if len(found) != 1:
                raise FanloadError(f"{stage.label}: discovery gives {len(found)} {out_edge} arc edges under this "
                                   f"side state; the Ceff model takes one")
            self.specs[key] = found[0]
        return self.specs[key]

    def __call__(self, requests: list[PiRequest]) -> list[ceff.Figures]:
        import concurrent.futures

        groups: dict[tuple, list[int]] = {}
        for k, request in enumerate(requests):
            groups.setdefault((request.spec, request.out_edge), []).append(k)
        wanted, keys = [], []
        for key in groups:
            spec = self.spec(*key)
            wanted.append((spec.target, spec.structure))
            keys.append(key)
        drivers = dict(zip(keys, ceff.characterise(wanted, self.jobs)))

        tasks = [(drivers[(request.spec, request.out_edge)], request.pi, request.transition) for request in requests]
        workers = min(self.jobs or ngspice.default_jobs(), len(tasks))
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(_solve, tasks))
        figures = []
        for request, result in zip(requests, results):
            self.solves += 1
            if result.failure or result.figures is None:
                raise FanloadError(f"{request.spec.label} {request.out_edge} into {request.pi.text} at "
                                   f"{request.transition:g} ns: the Ceff model gives no figures ({result.failure})")
            figures.append(result.figures)
        return figures


def _solve(task: tuple) -> ceff.Result:
    driver, pi, transition = task
    return ceff.effective(driver, pi, transition)


# ------------------------------------------------------------------------
# Direct run
# ------------------------------------------------------------------------

@dataclass
class ChainCells:
    """The cells of a chain as the deck instantiates them."""
    targets: dict[str, object]           # cell -> drive.Target
    rails:   dict[str, float]
    corner:  kit.Corner
    conds:   ch.Conditions


def chain_cells(chains: list[Chain], corner_name: str, netlist_path=None) -> ChainCells:
    """Every cell's netlist and supplies; a side state under which discovery finds no arc fails."""
    from . import drive

    targets, rails = {}, {}
    for chain in chains:
        for spec in chain.stages + ((chain.next,) if chain.next else ()):
            if spec.cell not in targets:
                targets[spec.cell] = drive.kit_target(spec.cell, corner_name, netlist_path)
            target = targets[spec.cell]
            sides = {edge.side for edge in target.edges if (edge.input, edge.pin) == (spec.input, spec.output)}
            if not sides:
                raise FanloadError(f"{spec.cell}: discovery finds no arc {spec.input}->{spec.output}")
            if spec.side not in sides:
                raise FanloadError(f"{spec.cell}: discovery finds the arc {spec.input}->{spec.output} only under "
                                   + " or ".join(" ".join(f"{pin}={level}" for pin, level in side) or "no side input"
                                                 for side in sorted(sides))
                                   + f"; pin {', '.join(pin for pin, _ in spec.side) or spec.input} is tied "
                                     f"otherwise in the chain {chain.name}")
            for name, voltage in target.rails.items():
                if rails.setdefault(name, voltage) != voltage:
                    raise FanloadError(f"{spec.cell}: supply {name} at {voltage:g} V, another cell's at "
                                       f"{rails[name]:g} V")
    first = next(iter(targets.values()))
    return ChainCells(targets, rails, first.corner, first.conds)


def net_names(k: int, pi: ceff.Pi) -> tuple[str, str]:
    """Near and far node of net k (1 for the first stage's output); the far end of a lumped net is its near end."""
    near = f"n{k}"
    return near, near if pi.lumped else f"{near}f"


def chain_run(case: Case, tables: ChainTables, cells: ChainCells, predicted: float, stretch: int = 0) -> ngspice.Run:
    """One deck of the whole chain; predicted is the path delay in ns that sizes the run."""
    conds, vdd = cells.conds, cells.conds.vdd
    v_start, v_end = ch.edge_levels(case.in_edge, vdd)
    ramp = conds.ramp(case.transition)
    stop = ch.T_EDGE + ramp + STOP_PATHS * max(predicted, 0.1) * 1e-9
    stop = math.ceil(stop / STOP_ROUND) * STOP_ROUND * 2 ** stretch
    mid = conds.output_mid * vdd
    low, high = conds.slew_low * vdd, conds.slew_high * vdd

    lines, measures, names = [], [], []
    edge, before = case.in_edge, INPUT_PORT
    for k, (spec, stage) in enumerate(zip(case.chain.stages, tables.stages), start=1):
        target = cells.targets[spec.cell]
        out_edge = stage.out_edge(edge)
        wire = case.wires.net(k)
        near, far = net_names(k, wire)
        given = {spec.input: before, spec.output: near}
        given.update({pin: f"tie{level}" for pin, level in spec.side})
        lines.append(f"X{k} {' '.join(given.get(port, port) for port in target.ports)} {spec.cell}")
        if wire.lumped:
            if wire.total > 0:
                lines.append(f"CW{k} {near} 0 {wire.total:.6g}f")
        else:
            lines += [f"C1W{k} {near} 0 {wire.c1:.6g}f", f"RW{k} {near} {far} {wire.r * 1e3:.6g}",
                      f"C2W{k} {far} 0 {wire.c2:.6g}f"]

        # stage and wire delays at the header's thresholds, slews at both ends
        first, second = (low, high) if out_edge == "rise" else (high, low)
        measures.append(f"meas tran d{k} trig v({before}) val={mid:.6g} {edge}=1 targ v({near}) val={mid:.6g} "
                        f"{out_edge}=1")
        measures.append(f"meas tran sn{k} trig v({near}) val={first:.6g} {out_edge}=1 targ v({near}) "
                        f"val={second:.6g} {out_edge}=1")
        names += [f"d{k}", f"sn{k}"]
        if not wire.lumped:
            measures.append(f"meas tran w{k} trig v({near}) val={mid:.6g} {out_edge}=1 targ v({far}) val={mid:.6g} "
                            f"{out_edge}=1")
            measures.append(f"meas tran sf{k} trig v({far}) val={first:.6g} {out_edge}=1 targ v({far}) "
                            f"val={second:.6g} {out_edge}=1")
            names += [f"w{k}", f"sf{k}"]
        edge, before = out_edge, far

    # the last net's load: a fixed capacitance or the next cell's input
    if case.chain.next is not None:
        spec = case.chain.next
        target = cells.targets[spec.cell]
        given = {spec.input: before, spec.output: "next_out"}
        given.update({pin: f"tie{level}" for pin, level in spec.side})
        lines.append(f"Xnext {' '.join(given.get(port, port) for port in target.ports)} {spec.cell}")
    elif case.chain.load > 0:
        lines.append(f"CL {before} 0 {case.chain.load:.6g}f")
    measures.append(f"meas tran path trig v({INPUT_PORT}) val={conds.input_mid * vdd:.6g} {case.in_edge}=1 "
                    f"targ v({before}) val={mid:.6g} {edge}=1")
    measures.append(f"meas tran vend find v({before}) at={stop * ch.LATE:.6e}")
    first, second = (low, high) if case.in_edge == "rise" else (high, low)
    measures.append(f"meas tran sin trig v({INPUT_PORT}) val={first:.6g} {case.in_edge}=1 targ v({INPUT_PORT}) "
                    f"val={second:.6g} {case.in_edge}=1")
    names += ["path", "vend", "sin"]
    measures += [f'echo "{name} = $&{name}"' for name in names]

    # one subcircuit of each cell, in the order of first use
    used = list(dict.fromkeys([spec.cell for spec in case.chain.stages]
                              + ([case.chain.next.cell] if case.chain.next else [])))
    devices = [device for cell in used for device in cells.targets[cell].devices]
    text = "\n".join(cells.targets[cell].text.rstrip() for cell in used)
    cell = Cell("chain", [], devices, text, cells.targets[used[0]].path)
    sources = "\n".join(f"V{name:<8} {name:<8} 0 {voltage:g}" for name, voltage in cells.rails.items())
    step = f"{FINE_STEP:.6e}"
    deck_text = deck.render("chain.sp", cells.corner, cell, {
        "chain": case.chain.name, "wires": case.wires.name, "in_edge": case.in_edge,
        "transition": f"{case.transition:g}", "sources": sources, "vdd": f"{vdd:g}", "ramp": f"{ramp:.6e}",
        "v_start": f"{v_start:g}", "v_end": f"{v_end:g}", "t_edge": f"{ch.T_EDGE:.6e}",
        "t_end": f"{ch.T_EDGE + ramp:.6e}", "stages": "\n".join(lines), "tstep": step, "tstop": f"{stop:.6e}",
        "tmax": step, "measurements": "\n".join(measures)})
    name = f"{cells.corner.name}/chains/{case.chain.name}_{case.wires.name}_{case.in_edge}"
    return ngspice.Run(name, deck_text, names, [name for name in names if name not in ("vend", "sin")])


@dataclass
class Measured:
    stages: list[StageFigures]
    path:   float                        # ns, input threshold to the last far end's


def read_chain(results: dict, case: Case, tables: ChainTables, conds: ch.Conditions, where: str) -> Measured | None:
    """Stage and wire delays of one run; None where a crossing is missing, to be run again longer."""
    given = conds.transition(results["sin"])
    if abs(given - case.transition) > INPUT_MATCH * case.transition:
        raise FanloadError(f"{where}: the input ramp's transition is {given:.6g} ns, not the case's "
                           f"{case.transition:.6g} ns")
    edge = case.in_edge
    stages = []
    for k, stage in enumerate(tables.stages, start=1):
        out_edge = stage.out_edge(edge)
        lumped = case.wires.net(k).lumped
        delay, slew = results.get(f"d{k}"), results.get(f"sn{k}")
        wire = 0.0 if lumped else results.get(f"w{k}")
        far_slew = slew if lumped else results.get(f"sf{k}")
        if None in (delay, slew, wire, far_slew):
            return None
        stages.append(StageFigures(edge, out_edge, delay * 1e9, wire * 1e9, conds.transition(far_slew), "ngspice"))
        edge = out_edge
    path = results.get("path")
    if path is None:
        return None
    total = path_delay(stages)
    if abs(path * 1e9 - total) > PATH_MATCH * max(abs(total), 1e-3):
        raise FanloadError(f"{where}: the path delay {path * 1e9:.6g} ns is not the sum of its stages "
                           f"{total:.6g} ns")
    return Measured(stages, path * 1e9)


def missing_stage(results: dict, case: Case, tables: ChainTables) -> str:
    """The first stage whose crossing the run lacks, named."""
    for k, stage in enumerate(tables.stages, start=1):
        names = [f"d{k}", f"sn{k}"] + ([] if case.wires.net(k).lumped else [f"w{k}", f"sf{k}"])
        lacking = [name for name in names if results.get(name) is None]
        if lacking:
            what = {"d": "its output's delay crossing", "s": "its output's slew crossings",
                    "w": "its wire's far-end crossing"}[lacking[0][0]]
            return f"stage {k} ({stage.spec.label}) lacks {what} ({', '.join(lacking)})"
    return "the path's end lacks its crossing"


def direct(cases: list[Case], tables: dict[str, ChainTables], cells: ChainCells, predicted: list[float],
           jobs: int | None = None) -> tuple[list[Measured], int]:
    """Every case in ngspice, run again longer where a crossing is missing; a crossing still missing fails."""
    found: list[Measured | None] = [None] * len(cases)
    todo = list(range(len(cases)))
    count = 0
    for stretch in range(ch.RERUNS + 1):
        if not todo:
            break
        runs = [chain_run(cases[n], tables[cases[n].chain.name], cells, predicted[n], stretch) for n in todo]
        count += len(runs)
        again = []
        for n, run, results in zip(todo, runs, ngspice.run(runs, jobs=jobs, phase="chains")):
            case = cases[n]
            where = f"chain {case.label}, deck {run.name}"
            measured = read_chain(results, case, tables[case.chain.name], cells.conds, where)
            if measured is None:
                if stretch == ch.RERUNS:
                    raise FanloadError(f"{where}: {missing_stage(results, case, tables[case.chain.name])} after "
                                       f"{ch.RERUNS} longer runs")
                again.append(n)
            found[n] = measured
        todo = again
    return found, count  # type: ignore[return-value]


# ------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------

@dataclass
class StaDesign:
    """Verilog, SPEF and the session lines of one chain at one wire set."""
    design:      str
    verilog:     str
    spef:        str
    constraints: str
    paths:       str
    instances:   list[str]


def sta_nets(chain: Chain) -> list[str]:
    """Net of each stage's output; the last is the output port."""
    return [f"n{k}" for k in range(1, len(chain.stages))] + [OUTPUT_PORT]


def out_edges(tables: ChainTables, in_edge: str) -> list[str]:
    found = []
    for stage in tables.stages:
        in_edge = stage.out_edge(in_edge)
        found.append(in_edge)
    return found


def sta_design(chain: Chain, wires: WireSet, tables: ChainTables, transition: float) -> StaDesign:
    design = f"chain_{chain.name}"
    nets = sta_nets(chain)
    instances, spef_nets = [], [sta.Net(INPUT_PORT, INPUT_PORT, (f"u1:{chain.stages[0].input}",))]
    for k, spec in enumerate(chain.stages, start=1):
        before = INPUT_PORT if k == 1 else nets[k - 2]
        pins = [(spec.input, before)] + [(pin, "1'b1" if level else "1'b0") for pin, level in spec.side]
        pins.append((spec.output, nets[k - 1]))
        instances.append(sta.Instance(f"u{k}", spec.cell, tuple(pins)))
        wire = wires.net(k)
        load = f"u{k + 1}:{chain.stages[k].input}" if k < len(chain.stages) else OUTPUT_PORT
        if wire.lumped:
            spef_nets.append(sta.Net(nets[k - 1], f"u{k}:{spec.output}", (load,), wire.total, 0.0, 0.0))
        else:
            spef_nets.append(sta.Net(nets[k - 1], f"u{k}:{spec.output}", (load,), wire.c1, wire.r, wire.c2))

    constraints = [f"set_input_transition {transition:.9g} [get_ports {INPUT_PORT}]"]
    end = tables.loads[-1]
    for edge in EDGES:
        constraints.append(f"set_load -{edge} {end[edge]:.9g} [get_ports {OUTPUT_PORT}]")
    blocks = [sta.render("path_point.tcl", {"index": k, "in_edge": edge, "out_edge": out_edges(tables, edge)[-1],
                                            "in_port": INPUT_PORT, "out_port": OUTPUT_PORT}).rstrip()
              for k, edge in enumerate(EDGES)]
    return StaDesign(design, sta.verilog(design, [INPUT_PORT], [OUTPUT_PORT], instances, nets[:-1]),
                     sta.spef(design, spef_nets, [INPUT_PORT], [OUTPUT_PORT]), "\n".join(constraints),
                     "\n".join(blocks), [instance.name for instance in instances])


def sdf_text(design: StaDesign, chain: Chain, wires: WireSet, predicted: dict[str, list[StageFigures]]) -> str:
    """fanload's own stage delays as IOPATHs and its far-end wire delays as INTERCONNECTs, both edges."""
    by_edge: list[dict[str, StageFigures]] = [{} for _ in chain.stages]
    for stages in predicted.values():
        for k, stage in enumerate(stages):
            if stage.out_edge in by_edge[k]:
                raise FanloadError(f"chain {chain.name}: stage {k + 1} has its {stage.out_edge} edge twice")
            by_edge[k][stage.out_edge] = stage
    for k, found in enumerate(by_edge):
        if set(found) != set(EDGES):
            raise FanloadError(f"chain {chain.name}: stage {k + 1} lacks a predicted edge for the SDF")
    nets = sta_nets(chain)
    iopaths, interconnects = [], []
    for k, spec in enumerate(chain.stages, start=1):
        figures = by_edge[k - 1]
        iopaths.append(sta.IoPath(f"u{k}", spec.cell, spec.input, spec.output, figures["rise"].delay,
                                  figures["fall"].delay))
        if not wires.net(k).lumped:
            load = f"u{k + 1}/{chain.stages[k].input}" if k < len(chain.stages) else nets[-1]
            interconnects.append(sta.Interconnect(f"u{k}/{spec.output}", load, figures["rise"].wire,
                                                  figures["fall"].wire))
    return sta.sdf(design.design, iopaths, interconnects)


def sta_timing(block: sta.Block | None, chain: Chain, tables: ChainTables, in_edge: str, method: str,
               where: str) -> tuple[list[StageFigures], float]:
    """Stage and wire delays of one reported path; a step missing, out of order or on the wrong edge fails."""
    if block is None:
        raise FanloadError(f"OpenSTA printed nothing for the input {in_edge} of {where}")
    if len(block.paths) != 1:
        raise FanloadError(f"OpenSTA printed {len(block.paths)} paths for the input {in_edge} of {where}")
    path = block.paths[0]
    nets = sta_nets(chain)
    names, edges = [INPUT_PORT], [in_edge]
    for k, (spec, edge) in enumerate(zip(chain.stages, out_edges(tables, in_edge)), start=1):
        names += [f"u{k}/{spec.input}", f"u{k}/{spec.output}"]
        edges += [edges[-1], edge]
    names.append(nets[-1])
    edges.append(edges[-1])
    found = [step.name for step in path.steps]
    if found != names:
        raise FanloadError(f"OpenSTA's path for the input {in_edge} runs through {', '.join(found) or 'nothing'}, "
                           f"not {', '.join(names)}, in {where}")
    if [step.edge for step in path.steps] != edges:
        raise FanloadError(f"OpenSTA's path for the input {in_edge} has the edges "
                           f"{', '.join(step.edge for step in path.steps)} in {where}")
    if path.arrival is None or path.external is None:
        raise FanloadError(f"OpenSTA's path for the input {in_edge} has no arrival or input delay in {where}")
    if abs(path.external) > sta.MATCH_NS or abs(path.steps[0].time) > sta.MATCH_NS:
        raise FanloadError(f"OpenSTA's path for the input {in_edge} starts at {path.steps[0].time} ns in {where}")
    if abs(path.steps[1].delay) > sta.MATCH_NS:
        raise FanloadError(f"OpenSTA puts {path.steps[1].delay} ns on the input net, which has no wire, in {where}")
    if abs(path.steps[-1].time - path.arrival) > sta.MATCH_NS:
        raise FanloadError(f"OpenSTA's arrival {path.arrival} ns is not its last step's time in {where}")
    stages = []
    for k in range(len(chain.stages)):
        driver, following = path.steps[2 + 2 * k], path.steps[3 + 2 * k]
        stages.append(StageFigures(path.steps[1 + 2 * k].edge, driver.edge, driver.delay, following.delay,
                                   following.slew, method))
    return stages, path.arrival


@dataclass
class Sessions:
    spef:      dict[str, tuple[list[StageFigures], float]]
    sdf:       dict[str, tuple[list[StageFigures], float]]
    annotated: int
    logs:      list[Path]


def run_sessions(chain: Chain, wires: WireSet, tables: ChainTables, transition: float,
                 predicted: dict[str, list[StageFigures]], library: Path, folder: Path,
                 spef_text: str | None = None) -> Sessions:
    """Session 1 on Liberty and SPEF, session 2 on Liberty and fanload's SDF; each is also a read check."""
    made = sta_design(chain, wires, tables, transition)
    folder.mkdir(parents=True, exist_ok=True)
    files = {suffix: folder / f"{made.design}.{suffix}" for suffix in ("v", "spef", "sdf")}
    files["v"].write_text(made.verilog)
    files["spef"].write_text(made.spef if spef_text is None else spef_text)
    files["sdf"].write_text(sdf_text(made, chain, wires, predicted))
    fields = {"liberty": Path(library).resolve(), "verilog": files["v"].resolve(), "design": made.design,
              "constraints": made.constraints, "paths": made.paths}
    where = f"chain {chain.name} at {wires.name}"

    # session 1: OpenSTA's own delay calculation on the SPEF
    lines, spef_log = sta.run_session(sta.render("path_spef.tcl", {**fields, "spef": files["spef"].resolve()}),
                                      folder, "spef")
    session = sta.parse(lines, spef_log)
    sta.read_check(session, spef_log)
    spef = {edge: sta_timing(session.blocks.get(k), chain, tables, edge, "OpenSTA SPEF",
                             f"{where}, log {spef_log}") for k, edge in enumerate(EDGES)}

    # session 2: the SDF, every cell arc annotated
    lines, sdf_log = sta.run_session(sta.render("path_sdf.tcl", {**fields, "sdf": files["sdf"].resolve()}),
                                     folder, "sdf")
    session = sta.parse(lines, sdf_log)
    tied = [f"u{k}/{pin} -> u{k}/{stage.spec.output}" for k, stage in enumerate(tables.stages, start=1)
            for pin in stage.tied]
    annotated = sta.annotation_check(session, sdf_log, len(chain.stages), tied)
    sdf = {edge: sta_timing(session.blocks.get(k), chain, tables, edge, "OpenSTA SDF",
                            f"{where}, log {sdf_log}") for k, edge in enumerate(EDGES)}
    for edge in EDGES:
        agreement(sdf[edge][0], predicted[edge], "the SDF session", "the SDF it read", f"{where}, input {edge}, "
                  f"log {sdf_log}")
    return Sessions(spef, sdf, annotated, [spef_log, sdf_log])


def agreement(found: list[StageFigures], expected: list[StageFigures], what: str, against: str, where: str) -> None:
    """Every stage and wire delay of found equal to expected within READ_BACK_NS, or the run fails naming it."""
    if len(found) != len(expected):
        raise FanloadError(f"{what} gives {len(found)} stages against {len(expected)} of {against} in {where}")
    for k, (item, given) in enumerate(zip(found, expected), start=1):
        for name, label in (("delay", "cell delay"), ("wire", "wire delay")):
            value, wanted = getattr(item, name), getattr(given, name)
            if abs(value - wanted) > READ_BACK_NS:
                raise FanloadError(f"{what} gives stage {k} a {item.out_edge} {label} of {value:.6f} ns, "
                                   f"{against} {wanted:.6f} ns, in {where}")


def lumped_agreement(rows: list[Row]) -> int:
    """On a chain whose every net is lumped, OpenSTA's SPEF session reads the tables that fanload reads at the same
    loads and slews, so every stage delay must be fanload's; returns the count of rows so compared."""
    count = 0
    for row in rows:
        if all(row.case.wires.net(k).lumped for k in range(1, len(row.case.chain.stages) + 1)):
            agreement(row.figures["OpenSTA SPEF"][0], row.figures["fanload"][0], "the SPEF session",
                      "fanload's tables", f"chain {row.case.label}")
            count += 1
    return count


# ------------------------------------------------------------------------
# The gate
# ------------------------------------------------------------------------

SOURCES = ("fanload", "OpenSTA SPEF", "OpenSTA SDF")


# the 10 % gate of every timed path, rings and chains alike
error_pct = ring.error_pct
within    = ring.within


@dataclass
class Row:
    """One chain at one wire set and input edge, every source's figures beside ngspice's."""
    case:      Case
    ngspice:   Measured
    figures:   dict[str, tuple[list[StageFigures], float]]     # source -> stages, path in ns
    annotated: int = 0

    def path(self, source: str) -> float:
        return self.figures[source][1]

    def error(self, source: str) -> float:
        return error_pct(self.path(source), self.ngspice.path)

    def gated(self, source: str) -> bool:
        return source != "OpenSTA SPEF" or self.case.wires.opensta_gated

    def ok(self, source: str) -> bool:
        return within(self.error(source))

    @property
    def passed(self) -> bool:
        return all(self.ok(source) for source in self.figures if self.gated(source))

    def worst_stage(self, source: str = "fanload") -> tuple[int, float]:
        """The stage (from 1) whose cell and wire delay lies furthest from ngspice's, in %; reported, not gated."""
        found = None
        for k, (item, measured) in enumerate(zip(self.figures[source][0], self.ngspice.stages), start=1):
            error = error_pct(item.delay + item.wire, measured.delay + measured.wire)
            if found is None or abs(error) > abs(found[1]):
                found = (k, error)
        if found is None:
            raise FanloadError(f"chain {self.case.label} has no stage to compare")
        return found


def worst(rows: list[Row]) -> tuple[Row, str]:
    """The gated figure furthest from ngspice, with its row; the first where two are equally far."""
    found = None
    for row in rows:
        for source in row.figures:
            if row.gated(source) and (found is None or abs(row.error(source)) > abs(found[0].error(found[1]))):
                found = (row, source)
    if found is None:
        raise FanloadError("no gated path figure to judge")
    return found


def misses(rows: list[Row]) -> list[str]:
    return [f"miss: chain {row.case.label}: {source} {row.path(source) * 1e3:.1f} ps against ngspice "
            f"{row.ngspice.path * 1e3:.1f} ps, {row.error(source):+.2f} %"
            for row in rows for source in row.figures if row.gated(source) and not row.ok(source)]


# ------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------

@dataclass
class Outcome:
    rows:      list[Row]
    tables:    dict[str, ChainTables]
    corner:    str
    library:   Path
    runs:      int                       # ngspice chain decks
    solves:    int                       # Ceff model solves
    sessions:  int
    logs:      list[Path] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return all(row.passed for row in self.rows)


def evaluate(chains: list[Chain], wire_sets: list[WireSet], corner_name: str, jobs: int | None = None,
             netlist_path=None, lib_dir: Path = Path("build/lib"), folder: Path = STA_FOLDER,
             library: Path | None = None) -> Outcome:
    """Every chain at every wire set and input edge: fanload's prediction, ngspice and both OpenSTA sessions."""
    import concurrent.futures

    library = ceff.corner_library(corner_name, lib_dir) if library is None else Path(library)
    tables = {chain.name: chain_tables(chain, library) for chain in chains}
    cells = chain_cells(chains, corner_name, netlist_path)
    cases = [Case(chain, wires, edge, middle_transition(chain, corner_name, tables[chain.name]))
             for chain in chains for wires in wire_sets for edge in EDGES]

    solver = CeffSolver(corner_name, lib_dir, netlist_path, jobs)
    predicted = predict(cases, tables, solver)
    measured, runs = direct(cases, tables, cells, [path_delay(stages) for stages in predicted], jobs)

    # both OpenSTA sessions of every chain and wire set
    groups: dict[tuple[str, str], dict[str, int]] = {}
    for n, case in enumerate(cases):
        groups.setdefault((case.chain.name, case.wires.name), {})[case.in_edge] = n

    def session(key: tuple[str, str]) -> Sessions:
        members = groups[key]
        case = cases[next(iter(members.values()))]
        return run_sessions(case.chain, case.wires, tables[case.chain.name], case.transition,
                            {edge: predicted[n] for edge, n in members.items()}, library,
                            folder / case.chain.name / case.wires.name)

    workers = min(jobs or ngspice.default_jobs(), len(groups))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        found = dict(zip(groups, pool.map(session, groups)))

    rows = []
    for n, case in enumerate(cases):
        sessions = found[(case.chain.name, case.wires.name)]
        figures = {"fanload": (predicted[n], path_delay(predicted[n])),
                   "OpenSTA SPEF": sessions.spef[case.in_edge], "OpenSTA SDF": sessions.sdf[case.in_edge]}
        rows.append(Row(case, measured[n], figures, sessions.annotated))
    logs = [log for sessions in found.values() for log in sessions.logs]
    lumped_agreement(rows)
    return Outcome(rows, tables, corner_name, library, runs, solver.solves, 2 * len(groups), logs)


# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

def _ps(value: float | None) -> str:
    return "-" if value is None else f"{value * 1e3:.1f}"


def chain_title(tables: ChainTables, corner_name: str, transition: float) -> str:
    chain = tables.chain
    arcs = ", ".join(spec.label for spec in chain.stages)
    return (f"chain {chain.name} at {corner_name}: {arcs}; the last output drives {chain.end_text}; input "
            f"transition {transition:g} ns")


SUMMARY_HEADER = ["wires", "input", "ngspice ps", "fanload ps", "error %", "OpenSTA SPEF ps", "error %",
                  "OpenSTA SDF ps", "error %", "SDF arcs annotated", f"within {BOUND_PCT:g} %",
                  "fanload worst stage %"]


def summary_cells(row: Row) -> list[str]:
    cells = [row.case.wires.name, row.case.in_edge, _ps(row.ngspice.path)]
    for source in SOURCES:
        text = f"{row.error(source):+.2f}"
        cells += [_ps(row.path(source)), text if row.gated(source) else f"{text} (not gated)"]
    stage, error = row.worst_stage()
    cells += [f"{row.annotated} of {len(row.case.chain.stages)}", "yes" if row.passed else "no",
              f"{error:+.2f} (stage {stage})"]
    return cells


STAGE_HEADER = ["stage", "arc", "output", "ngspice cell ps", "ngspice wire ps", "fanload cell ps", "fanload wire ps",
                "SPEF cell ps", "SPEF wire ps", "SDF cell ps", "SDF wire ps", "ngspice slew ps", "fanload slew ps"]


def stage_rows(row: Row) -> list[list[str]]:
    rows = []
    found = {source: row.figures[source][0] for source in SOURCES}
    for k, (spec, measured) in enumerate(zip(row.case.chain.stages, row.ngspice.stages)):
        cells = [f"{k + 1}", spec.label, measured.out_edge, _ps(measured.delay), _ps(measured.wire)]
        for source in SOURCES:
            cells += [_ps(found[source][k].delay), _ps(found[source][k].wire)]
        cells += [_ps(measured.transition), _ps(found["fanload"][k].transition)]
        rows.append(cells)
    return rows


def extrapolations(rows: list[Row]) -> list[str]:
    return [f"chain {row.case.label}, stage {k}: {text}" for row in rows
            for k, stage in enumerate(row.figures["fanload"][0], start=1) for text in stage.outside]


def by_chain(outcome: Outcome) -> list[tuple[ChainTables, list[Row]]]:
    groups: dict[str, list[Row]] = {}
    for row in outcome.rows:
        groups.setdefault(row.case.chain.name, []).append(row)
    return [(outcome.tables[name], rows) for name, rows in groups.items()]


def text_report(outcome: Outcome) -> str:
    from .report import columns

    lines = []
    for tables, rows in by_chain(outcome):
        lines += [chain_title(tables, outcome.corner, rows[0].case.transition)]
        lines += columns(SUMMARY_HEADER, [summary_cells(row) for row in rows]) + [""]
        for row in rows:
            lines.append(f"stages of {row.case.label}:")
            lines += columns(STAGE_HEADER, stage_rows(row)) + [""]
    lines += [f"extrapolation: {text}" for text in extrapolations(outcome.rows)]
    row, source = worst(outcome.rows)
    lines.append(f"worst: chain {row.case.label}, {source} {row.error(source):+.2f} % against ngspice "
                 f"({'within' if row.ok(source) else 'past'} {BOUND_PCT:g} %)")
    lines += misses(outcome.rows)
    return "\n".join(lines)


def to_json(outcome: Outcome) -> list[dict]:
    def stages(found: list[StageFigures]) -> list[dict]:
        return [{"in_edge": item.in_edge, "out_edge": item.out_edge, "delay_ns": item.delay, "wire_ns": item.wire,
                 "transition_ns": item.transition, "method": item.method} for item in found]

    return [{
        "chain": row.case.chain.name, "wires": row.case.wires.name, "in_edge": row.case.in_edge,
        "transition_ns": row.case.transition, "corner": outcome.corner, "bound_pct": BOUND_PCT, "ok": row.passed,
        "cells": [spec.cell for spec in row.case.chain.stages],
        "path_ns": {"ngspice": row.ngspice.path, **{source: row.path(source) for source in SOURCES}},
        "error_pct": {source: row.error(source) for source in SOURCES},
        "gated": {source: row.gated(source) for source in SOURCES},
        "sdf_arcs_annotated": row.annotated,
        "stages": {"ngspice": stages(row.ngspice.stages),
                   **{source: stages(row.figures[source][0]) for source in SOURCES}},
    } for row in outcome.rows]


def rst(outcome: Outcome, command: str) -> str:
    from . import drive
    from .report import list_table, literal

    def table(header: list[str], rows: list[list[str]]) -> list[str]:
        return list_table(header, [[literal(text) for text in row] for row in rows])

    made = f"``{command}`` on the sources of commit {drive.source_commit()}"
    wires = list({row.case.wires.name: row.case.wires for row in outcome.rows}.values())
    lines = [f".. Generated by {command}; do not edit.", "",
             "Timed paths", "===========", "",
             "An open chain of characterised cells is timed from its input port to its output port in ngspice, by "
             "fanload from the written corner library, and in two OpenSTA sessions. Each side input is tied to the "
             "level that sensitises its stage's arc, and the input is a ramp at the middle input transition of the "
             "kit's index of the first arc, rising and falling. Delays and transitions are taken at the header's "
             "thresholds.", "",
             "fanload predicts the chain stage by stage, each stage's input transition being the previous stage's "
             "output transition at the far end of its wire. A lumped wire is a load in the tables, together with "
             "the next stage's rise_capacitance or fall_capacitance for the edge it sees. A stage that drives a pi "
             "wire is solved by fanload's Ceff model with the next pin's capacitance added to the far end, which "
             "gives the stage delay at the driver pin, the wire delay to the far end and the far-end transition. "
             "ngspice runs the cells' own netlists with the wires as capacitors and resistors in one deck per chain, "
             "wire set and edge, and measures every stage and wire delay and the path delay. A crossing that is "
             f"still missing after {ch.RERUNS} runs of twice the length fails and names its stage.", "",
             "OpenSTA's first session reads the corner library, a Verilog netlist of the chain and a SPEF of its "
             "wires, and no SDF, so every delay is its own calculation. The second reads the corner library, the "
             "same Verilog and an SDF that fanload writes from its own stage delays (an IOPATH per instance arc and "
             "an INTERCONNECT for the wire delay of each pi net), and no SPEF. report_annotated_delay must show "
             "every cell arc of the path annotated, and the arcs from the tied side inputs, which no chain times "
             "and the SDF leaves out, must be the only ones without. Each session reports the path with report_checks from the "
             "input port to the output port. A warning or error from OpenSTA, an unparsed report line or a missing "
             "value fails the run.", "",
             f"The path delay of fanload and of the SDF session must lie within {BOUND_PCT:g} % of ngspice for "
             "every chain, wire set and edge, and so must the SPEF session on the lumped wires and the plain pi "
             "set (specification). On a set with the strong shield, the SPEF session's figure is OpenSTA's own "
             "effective-capacitance calculation and is reported, not gated. A single stage is not gated, and the "
             "stage of fanload's prediction furthest from ngspice (cell and wire delay together) is reported "
             "beside each path.", "",
             "The SDF session must reproduce every stage and wire delay that fanload wrote within "
             f"{READ_BACK_NS * 1e3:g} ps, and where every net of a chain is lumped the SPEF session, which reads "
             "the same tables at the same loads and transitions, must give fanload's own stage delays within the "
             "same figure. Either failing stops the run. The input ramp's measured transition must lie within "
             f"{INPUT_MATCH * 100:g} % of the case's. Where a chain ends in the input of a next cell, that cell is "
             "placed in the ngspice deck with its output unloaded, and OpenSTA takes its rise_capacitance and "
             "fall_capacitance from the written library as the output port's load.", "",
             "The wire sets are listed below.", ""]
    lines += table(["wire set", "every net"], [[item.name, item.text] for item in wires])

    # path delays
    lines += ["1 Path delays", "-------------", ""]
    for tables, rows in by_chain(outcome):
        lines += [f"The table below gives the path delays of the {chain_title(tables, outcome.corner, rows[0].case.transition)}, "
                  f"made by {made}.", ""]
        lines += table(SUMMARY_HEADER, [summary_cells(row) for row in rows])
    row, source = worst(outcome.rows)
    lines += [f"The gated figure furthest from ngspice is {source} on chain {row.case.label} at "
              f"{row.error(source):+.2f} %. ngspice ran {outcome.runs} chain decks, and the Ceff model solved "
              f"{outcome.solves} times for the pi stages. OpenSTA ran {outcome.sessions} sessions.", ""]
    found = misses(outcome.rows)
    if found:
        lines += ["These gated figures miss the bound:", ""] + [f"* {literal(text)}" for text in found] + [""]
    found = extrapolations(outcome.rows)
    if found:
        lines += ["fanload's prediction reads past a table's indices at these stages:", ""]
        lines += [f"* {literal(text)}" for text in found] + [""]
    else:
        lines += ["No table lookup of fanload's prediction left its table's indices.", ""]

    # stages
    lines += ["2 Stage delays", "--------------", ""]
    for tables, rows in by_chain(outcome):
        for row in rows:
            lines += [f"The table below gives every stage of chain {row.case.label}, with the cell delay from the "
                      "stage's input pin to its output pin, the wire delay from the output pin to the next input, "
                      "and the transition at the next input.", ""]
            lines += table(STAGE_HEADER, stage_rows(row))
    return "\n".join(lines).rstrip() + "\n"
