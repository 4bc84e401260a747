# ------------------------------------------------------------------------
# driver.py  State nets, tables and start state of the driver
# ------------------------------------------------------------------------

from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import numpy as np

from .. import characterize as ch
from .. import deck, drive, kit, ngspice, switch
from ..model import Cell, FanloadError
from .grid import Grid

# ------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------

MOST_MOVING  = 4                            # moving terminals of one component's tables
GRID_POINTS  = {1: 37, 2: 37, 3: 13, 4: 13}  # current table points per axis, 0 to the supply, by dimension
BIAS_POINTS  = {1: 9, 2: 9, 3: 5, 4: 5}      # capacitance bias points per axis, 0 to the supply
PAST_RAIL    = 0.25                         # share of the supply that every grid reaches past each rail
AC_FREQUENCY = 1e6                          # Hz, small-signal capacitance run
OP_BAND      = 0.10                         # share of the supply within which an .op must find a rail


def grid(vdd: float, points: int) -> list[float]:
    """Points from 0 to the supply, continued in the same step to PAST_RAIL of the supply past each rail."""
    past = round(PAST_RAIL * (points - 1))
    return [round(vdd * k / (points - 1), 9) for k in range(-past, points + past)]


# ------------------------------------------------------------------------
# State nets
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    """One channel-connected component of the driver, as a subcircuit of its own."""
    name:    str
    index:   int                        # component of the switch model
    moving:  tuple[str, ...]            # table axes: the input, state gates, state channel nets
    states:  tuple[str, ...]            # moving terminals other than the input: capacitance rows
    channel: tuple[str, ...]            # channel nets that are states: current columns
    held:    tuple[tuple[str, int], ...]  # gates held at a level
    ports:   tuple[str, ...]
    devices: tuple
    text:    str

    @property
    def dimension(self) -> int:
        return len(self.moving)


@dataclass
class Structure:
    """The state nets of one arc edge and the components whose tables drive them."""
    cell:   str
    edge:   ch.ArcEdge
    states: list[str]                   # the output first
    parts:  list[Part]                  # the output stage first
    held:   dict[str, int]              # internal gates held at a level, checked by the end .op

    @property
    def text(self) -> str:
        return ", ".join(f"{part.name} {part.dimension}-D ({', '.join(part.moving)})" for part in self.parts)


def edge_vectors(edge: ch.ArcEdge) -> tuple[dict, dict]:
    start, end = (0, 1) if edge.in_edge == "rise" else (1, 0)
    vectors = []
    for level in (start, end):
        vector = dict(edge.side)
        vector[edge.input] = level
        vectors.append(vector)
    return vectors[0], vectors[1]


def find_structure(target: drive.Target, edge: ch.ArcEdge, model: switch.SwitchModel) -> Structure:
    """The output, the output stage's channel nets and its internal gates, each gate's driver, and every held
    gate of those drivers whose level differs between the start and end vectors, until the input is reached."""
    where = f"{target.name} {edge.label}"
    start_vector, end_vector = edge_vectors(edge)
    before = model.evaluate(start_vector).values
    after = model.evaluate(end_vector).values
    inputs = set(model.inputs)
    rails = set(model.pg_types)

    stage = model.components[model.driver[edge.pin]]
    states = [edge.pin] + switch.natural(net for net in stage.nets if net != edge.pin)
    chosen = [stage.index]

    def bring(net: str) -> None:
        states.append(net)
        if model.driver[net] not in chosen:
            chosen.append(model.driver[net])

    for net in switch.natural(stage.inputs):
        if net not in inputs and net not in rails and net not in states:
            bring(net)

    # closure: a held gate that moves between the two vectors becomes a state
    grown = True
    while grown:
        grown = False
        for index in list(chosen):
            for net in switch.natural(model.components[index].inputs):
                if net in inputs or net in rails or net in states:
                    continue
                if before.get(net) != after.get(net):
                    bring(net)
                    grown = True

    held = {}
    parts = []
    for number, index in enumerate(chosen):
        component = model.components[index]
        gates = switch.natural(component.inputs)
        moving = ([edge.input] if edge.input in gates else []) + \
                 [net for net in gates if net in states] + [net for net in component.nets if net in states]
        if len(moving) > MOST_MOVING:
            raise FanloadError(f"{where}: the component driving {', '.join(component.outputs)} has "
                               f"{len(moving)} moving terminals ({', '.join(moving)}); the driver's tables take "
                               f"at most {MOST_MOVING}")
        levels = []
        for net in gates:
            if net in moving or net in rails:
                continue
            level = dict(edge.side).get(net) if net in inputs else before.get(net)
            if level not in (0, 1):
                raise FanloadError(f"{where}: gate {net} is {level!r} at the start, not at a rail")
            if net not in inputs:
                held[net] = level
            levels.append((net, level))
        channel = tuple(net for net in component.nets if net in states)
        names = {device.name.lower() for device in component.devices}
        lines = [line for line in drive.logical_lines(target.text) if line.split() and line.split()[0].lower() in names]
        nets = {net for device in component.devices for net in (device.drain, device.gate, device.source, device.body)}
        inside = set(component.nets) - set(channel)
        ports = tuple(switch.natural(nets - inside))
        name = f"part{number}_{kit.short_name(target.name)}"
        text = "\n".join([f".subckt {name} {' '.join(ports)}"] + lines + [".ends"]) + "\n"
        parts.append(Part(name, index, tuple(moving), tuple(net for net in moving if net != edge.input), channel,
                          tuple(levels), ports, tuple(component.devices), text))
    if not any(edge.input in part.moving for part in parts):
        raise FanloadError(f"{where}: the input {edge.input} gates no modelled component; the states "
                           f"{', '.join(states)} never reach it")
    return Structure(target.name, edge, states, parts, held)


def edge_name(edge: ch.ArcEdge) -> str:
    side = "_".join(f"{name}{value}" for name, value in edge.side)
    return f"{edge.input}_{edge.pin}_{edge.out_edge}" + (f"_{side}" if side else "")


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

def part_nodes(part: Part) -> dict[str, str]:
    """Node of the deck's top level on each port: rails by name, mK on moving terminals, hK on held gates."""
    nodes = {}
    held = [net for net, _ in part.held]
    for port in part.ports:
        if port in part.moving:
            nodes[port] = f"m{part.moving.index(port)}"
        elif port in held:
            nodes[port] = f"h{held.index(port)}"
        else:
            nodes[port] = port
    return nodes


def part_sources(target: drive.Target, part: Part) -> str:
    nodes = part_nodes(part)
    lines = [f"V{name:<8} {name:<8} 0 {voltage:g}" for name, voltage in target.rails.items() if name in nodes]
    for net, level in part.held:
        node = nodes[net]
        lines.append(f"V{node:<8} {node:<8} 0 {target.conds.vdd if level else 0.0:g}   $ {net}")
    return "\n".join(lines)


def moving_sources(part: Part, ac: bool) -> str:
    return "\n".join(f"Vm{k:<7} m{k:<7} 0 0{' ac 0' if ac else ''}   $ {net}" for k, net in enumerate(part.moving))


def part_fields(target: drive.Target, structure: Structure, part: Part) -> dict:
    edge = structure.edge
    return {"cellname": target.name, "partname": part.name, "arc": f"{edge.input}->{edge.pin}",
            "edge": edge.out_edge, "side": " ".join(f"{n}={v}" for n, v in edge.side) or "none",
            "moving": " ".join(part.moving), "sources": part_sources(target, part),
            "ports": " ".join(part_nodes(part)[port] for port in part.ports)}


def part_cell(target: drive.Target, part: Part) -> Cell:
    return Cell(part.name, list(part.ports), list(part.devices), part.text, target.path)


def part_run(kind: str, target: drive.Target, structure: Structure, part: Part, blocks: list[str],
             vectors: dict[str, int]) -> ngspice.Run:
    """The dc or ac deck of one part, every result a row of values."""
    text = deck.render(f"csm_{kind}.sp", target.corner, part_cell(target, part), {
        **part_fields(target, structure, part), "terminals": moving_sources(part, kind == "ac"),
        "points": "\n".join(blocks)})
    return ngspice.Run(f"{target.corner.name}/{target.name}/csm_{kind}_{edge_name(structure.edge)}_{part.name}", text,
                       list(vectors), vectors=vectors)


def dc_run(target: drive.Target, structure: Structure, part: Part) -> ngspice.Run:
    """Currents into the part's channel state nets over all its moving terminals: a nested dc over the first two,
    the others stepped by alter."""
    vdd = target.conds.vdd
    points = GRID_POINTS[part.dimension]
    volts = grid(vdd, points)
    step = vdd / (points - 1)
    sweep = f"{volts[0]:.9g} {volts[-1] + step / 2:.9g} {step:.9g}"
    inner = len(volts) ** min(part.dimension, 2)
    command = f"dc Vm0 {sweep}" + (f" Vm1 {sweep}" if part.dimension > 1 else "")
    block = deck.template("csm_dc_point.sp")
    blocks, vectors = [], {}
    for number, outer in enumerate(itertools.product(volts, repeat=max(part.dimension - 2, 0))):
        alters = "\n".join(f"alter Vm{k + 2} dc={volt:.9g}" for k, volt in enumerate(outer))
        lines = []
        for column, net in enumerate(part.channel):
            lines += [f"let i{column} = i(Vm{part.moving.index(net)})", f"echo i{column}_{number} = $&i{column}"]
            vectors[f"i{column}_{number}"] = inner
        blocks.append(block.substitute(block=number, alters=alters or "* no outer terminal", command=command,
                                       measures="\n".join(lines)))
    return part_run("dc", target, structure, part, blocks, vectors)


# Signs: i(Vm) is the current from the node into its source, so it is the current that the part drives into
# the node, the DC column. With terminal m excited, -imag(i(Vn)) / w is the current into the part at n per
# volt per second at m: positive on the diagonal, most couplings negative, and the matrix is kept as measured,
# never made symmetric.

def current_grid(part: Part, results: dict, vdd: float) -> Grid:
    """Current in A into each channel state net from the part, over its moving terminals."""
    volts = grid(vdd, GRID_POINTS[part.dimension])
    count, dimension = len(volts), part.dimension
    values = np.zeros([count] * dimension + [len(part.channel)])
    for number, outer in enumerate(itertools.product(range(count), repeat=max(dimension - 2, 0))):
        for column in range(len(part.channel)):
            row = np.array(results[f"i{column}_{number}"])
            if dimension == 1:
                values[:, column] = row
            else:
                # the first source of a nested dc is the inner loop
                values[(slice(None), slice(None)) + outer + (column,)] = row.reshape(count, count).T
    return Grid([volts] * dimension, values, f"current table of {part.name}")


def bias_points(part: Part, vdd: float) -> list[tuple[float, ...]]:
    return list(itertools.product(grid(vdd, BIAS_POINTS[part.dimension]), repeat=part.dimension))


def ac_run(target: drive.Target, structure: Structure, part: Part) -> ngspice.Run:
    """The part's capacitance matrix over a bias grid of its moving terminals, one terminal excited at a time."""
    vdd = target.conds.vdd
    omega = f"(2 * pi * {AC_FREQUENCY:g})"
    rows = [part.moving.index(net) for net in part.states]
    blocks, vectors = [], {}
    block = deck.template("csm_ac_point.sp")
    for number, bias in enumerate(bias_points(part, vdd)):
        lines = [f"alter Vm{k} dc={volt:.9g}" for k, volt in enumerate(bias)]
        for excited in range(part.dimension):
            if excited:
                lines.append(f"alter Vm{excited - 1} acmag=0")
            lines += [f"alter Vm{excited} acmag=1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
            lines += [f"let c{row} = -imag(i(Vm{row})) / {omega}" for row in rows]
            lines += [f"echo c{number}_{excited} = " + " ".join(f"$&c{row}" for row in rows), "destroy all"]
            vectors[f"c{number}_{excited}"] = len(rows)
        lines.append(f"alter Vm{part.dimension - 1} acmag=0")
        blocks.append(block.substitute(block=number, bias=" ".join(f"{volt:g}" for volt in bias),
                                       lines="\n".join(lines)))
    return part_run("ac", target, structure, part, blocks, vectors)


def capacitance_grid(part: Part, results: dict, vdd: float) -> Grid:
    """Capacitance in F from each moving terminal into each state terminal, rows by state, over the bias grid."""
    volts = grid(vdd, BIAS_POINTS[part.dimension])
    count, dimension, rows = len(volts), part.dimension, len(part.states)
    values = np.zeros([count] * dimension + [rows * dimension])
    for number, index in enumerate(itertools.product(range(count), repeat=dimension)):
        matrix = np.array([results[f"c{number}_{excited}"] for excited in range(dimension)]).T
        for row, net in enumerate(part.states):
            own = matrix[row, part.moving.index(net)]
            if own < 0:
                raise FanloadError(f"{part.name}: capacitance of {net} to itself is {own:.3g} F at "
                                   f"{', '.join(f'{volts[k]:g}' for k in index)} V, below zero")
        values[index] = matrix.reshape(-1)
    return Grid([volts] * dimension, values, f"capacitance table of {part.name}")


def op_run(target: drive.Target, structure: Structure) -> ngspice.Run:
    """The whole cell at the input's start level, then at its end level."""
    edge, vdd = structure.edge, target.conds.vdd
    v_start, v_end = ch.edge_levels(edge.in_edge, vdd)
    watched = structure.states + [net for net in structure.held if net not in structure.states]
    lines, expects = [], []
    for level, name in ((v_start, "start"), (v_end, "end")):
        lines += [f"alter Vin dc={level:g}", "op"]
        for k, net in enumerate(watched):
            lines += [f"let v{k} = {drive.probe(target, net)}", f"echo {name}{k} = $&v{k}"]
            expects.append(f"{name}{k}")
        lines.append("destroy all")
    text = deck.render("csm_op.sp", target.corner, target.cell(), {
        "cellname": target.name, "arc": f"{edge.input}->{edge.pin}", "edge": edge.out_edge,
        "side": " ".join(f"{n}={v}" for n, v in edge.side) or "none",
        "sources": "\n".join(drive.side_sources(target, edge)), "input": edge.input, "v_start": f"{v_start:g}",
        "ports": " ".join(target.ports), "nodesets": "* no stored state", "lines": "\n".join(lines)})
    return ngspice.Run(f"{target.corner.name}/{target.name}/csm_op_{edge_name(edge)}", text, expects)


def read_op(structure: Structure, results: dict, vdd: float) -> tuple[dict[str, float], dict[str, float]]:
    """State voltages at the start and end levels; the output must sit at its start rail and every held gate at
    its level at both."""
    edge = structure.edge
    where = f"{structure.cell} {edge.label}"
    watched = structure.states + [net for net in structure.held if net not in structure.states]
    start = {net: results[f"start{k}"] for k, net in enumerate(watched)}
    end = {net: results[f"end{k}"] for k, net in enumerate(watched)}
    rail = ch.edge_levels(edge.out_edge, vdd)[0]
    if abs(start[edge.pin] - rail) > OP_BAND * vdd:
        raise FanloadError(f"{where}: the output is at {start[edge.pin]:.4g} V after the start .op, not at its start "
                           f"rail {rail:g} V")
    for net, level in structure.held.items():
        for name, found in (("start", start), ("end", end)):
            if abs(found[net] - level * vdd) > OP_BAND * vdd:
                raise FanloadError(f"{where}: the held gate {net} is at {found[net]:.4g} V after the {name} .op, "
                                   f"not at {level * vdd:g} V where the switch model holds it")
    return start, end


# ------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------

@dataclass
class Driver:
    """The tables and start state of one arc edge at one corner."""
    structure:    Structure
    conds:        ch.Conditions
    currents:     list[Grid]            # by part
    capacitances: list[Grid]
    start:        dict[str, float]      # V of every state net after the start .op
    end:          dict[str, float] = field(default_factory=dict)
    simulated:    tuple[int, float] = (0, 0.0)     # table decks simulated here and their seconds

    @property
    def cell(self) -> str:
        return self.structure.cell

    @property
    def edge(self) -> ch.ArcEdge:
        return self.structure.edge

    def resistance(self) -> float:
        """Half the supply over the output stage's current at half the supply, its other terminals at the end
        state, in ohm; it sizes run times only."""
        vdd, part = self.conds.vdd, self.structure.parts[0]
        end_input = ch.edge_levels(self.edge.in_edge, vdd)[1]
        point = [end_input if net == self.edge.input else (vdd / 2 if net == self.edge.pin else self.end[net])
                 for net in part.moving]
        point = np.clip(point, self.currents[0].low, self.currents[0].high)
        amps = abs(float(self.currents[0](point)[part.channel.index(self.edge.pin)]))
        if not amps > 0:
            raise FanloadError(f"{self.cell} {self.edge.label}: the output stage draws no current at half the supply")
        return vdd / 2 / amps


def characterise(targets: list[tuple[drive.Target, Structure]], jobs: int | None = None) -> list[Driver]:
    """Current and capacitance tables of every part and the start state of each arc edge."""
    runs, slots = [], []
    for k, (target, structure) in enumerate(targets):
        runs.append(op_run(target, structure))
        slots.append((k, "op", None))
        for number, part in enumerate(structure.parts):
            runs += [dc_run(target, structure, part), ac_run(target, structure, part)]
            slots += [(k, "dc", number), (k, "ac", number)]

    # the largest tables first, so no worker waits on one at the end
    order = sorted(range(len(runs)), key=lambda n: -len(runs[n].deck))
    outputs: list[dict] = [{}] * len(runs)
    for n, results in zip(order, ngspice.run([runs[n] for n in order], jobs=jobs, phase="ceff driver tables")):
        outputs[n] = results

    drivers = []
    for k, (target, structure) in enumerate(targets):
        vdd = target.conds.vdd
        found = {(kind, number): outputs[n] for n, (owner, kind, number) in enumerate(slots) if owner == k}
        try:
            start, end = read_op(structure, found[("op", None)], vdd)
            currents = [current_grid(part, found[("dc", number)], vdd) for number, part in enumerate(structure.parts)]
            capacitances = [capacitance_grid(part, found[("ac", number)], vdd)
                            for number, part in enumerate(structure.parts)]
        except FanloadError as error:
            raise FanloadError(f"{target.name} {structure.edge.label}: {error}") from None
        timed = [runs[n].seconds for n, (owner, _, _) in enumerate(slots) if owner == k and runs[n].seconds is not None]
        drivers.append(Driver(structure, target.conds, currents, capacitances, start, end, (len(timed), sum(timed))))
    return drivers
