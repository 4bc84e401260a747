# ------------------------------------------------------------------------
# ceff.py  Effective capacitance of a pi load
# ------------------------------------------------------------------------
#
# The charge match follows J. Qian, S. Pullela and L. Pillage, "Modeling the
# effective capacitance for the RC interconnect of CMOS gates", IEEE
# Transactions on Computer-Aided Design, vol. 13, no. 12, 1994. The driver is
# a current-source model of the output stage in the manner of J. F. Croix and
# D. F. Wong, "Blade and Razor: cell and interconnect delay analysis using
# current-based models", Design Automation Conference, 2003.

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from . import characterize as ch
from . import deck, drive, interp, kit, netlist, ngspice, sta
from .model import Cell, FanloadError, Table

# ------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------

GRID_POINTS     = 37                        # current table points per axis, 0 to the supply
BIAS_POINTS     = 9                         # capacitance bias grid points per axis, 0 to the supply
PAST_RAIL       = 0.25                      # share of the supply that both grids reach past each rail
AC_FREQUENCY    = 1e6                       # Hz, small-signal capacitance run
GATE_STEP       = 0.02                      # swing share between measured gate crossings
GATE_LEVELS     = 49                        # crossings from 2 % to 98 % of the swing
KICK_LEVELS     = 10                        # crossings measured past the start rail
KICK_BAND       = 1e-3                      # V, an extreme this close to the start rail is no kick
KICK_NEAR       = 1e-3                      # share of the swing inside the extreme whose two crossings time the kick
TAIL_HALVINGS   = 8                         # tail points after 98 %, each halving what remains
RTOL            = 1e-7                      # solve_ivp relative tolerance
ATOL            = 1e-9                      # V
FINE_STEP       = 1e-12                     # s, largest time step of the gate and direct runs
MAX_EVALUATIONS = 200000                    # right-hand sides of one solve, over all its longer runs
CEFF_STEP       = 0.01                      # fF, iteration stops when Ceff moves less
CEFF_ITERATIONS = 50
BOUND_PCT       = 5.0                       # delay and slew bound, of the direct figure
BOUND_PS        = 2.0                       # where this is larger
CEFF_BOUND_PCT  = 5.0
CEFF_BOUND_FF   = 0.5
WIDER_PCT       = 10.0                      # most that a class with a measured reason may take
WIDER_PS        = 4.0
PENDING_PREFIX  = "fanload-ceff:"

RULES = ("iterated", "total")               # gate waveform at the iterated Ceff, or at C1 + C2


# ------------------------------------------------------------------------
# Pi loads
# ------------------------------------------------------------------------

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


STRONG_SHIELD = Pi(2.0, 5.0, 60.0)
SWEEP_TOTALS  = (10.0, 40.0, 100.0)         # fF
SWEEP_SHARES  = (0.1, 0.5)                  # C1 over the total
SWEEP_WIRES   = (0.5, 2.0, 5.0)             # kOhm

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
    """The shielding grid, then the strong shield."""
    loads = [Pi(round(total * share, 6), wire, round(total * (1 - share), 6))
             for total in SWEEP_TOTALS for share in SWEEP_SHARES for wire in SWEEP_WIRES]
    return loads + [STRONG_SHIELD]


# ------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------

@dataclass
class Stage:
    """The channel-connected component that drives the output, as a subcircuit of its own."""
    name:      str
    output:    str
    gate:      str                  # the gate net that switches in the arc
    on_input:  bool                 # that net is the cell's switching input
    gate_edge: str                  # rise or fall
    statics:   dict[str, int]       # the stage's other gate nets and their levels
    ports:     list[str]
    devices:   list
    text:      str


def switching_gates(gates: list[str], before: dict, after: dict) -> list[str]:
    return [net for net in gates if before[net] != after[net]]


def find_stage(target: drive.Target, edge: ch.ArcEdge, model) -> Stage:
    """The output stage of one arc edge, with the gate that switches and the levels of the others."""
    names = {name.lower() for name in target.stages[edge.pin]}
    devices = [device for device in target.devices if device.name.lower() in names]
    gates = target.gates[edge.pin]
    start, end = (0, 1) if edge.in_edge == "rise" else (1, 0)
    vectors = []
    for level in (start, end):
        vector = dict(edge.side)
        vector[edge.input] = level
        vectors.append(model.evaluate(vector).values)
    before, after = vectors
    where = f"{target.name} {edge.label}"
    for net in gates:
        for values in (before, after):
            if values.get(net) not in (0, 1):
                raise FanloadError(f"{where}: output-stage gate {net} is {values.get(net)!r}, not at a rail")
    moving = switching_gates(gates, before, after)
    if len(moving) > 1:
        raise FanloadError(f"{where}: output-stage gates {' and '.join(moving)} both switch; the current-source "
                           f"driver takes one switching gate")
    if not moving:
        raise FanloadError(f"{where}: no gate of the output stage switches")
    gate = moving[0]

    rails = set(target.rails)
    channel = {net for device in devices for net in (device.drain, device.source)} - rails - {edge.pin}
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.body)}
    ports = sorted(nets - channel, key=lambda net: (net not in gates, net != edge.pin, net))
    wanted = {device.name.lower() for device in devices}
    lines = [line for line in drive.logical_lines(target.text)
             if line.split() and line.split()[0].lower() in wanted]
    name = f"stage_{kit.short_name(target.name)}_{edge.pin}"
    text = "\n".join([f".subckt {name} {' '.join(ports)}"] + lines + [".ends"]) + "\n"
    return Stage(name, edge.pin, gate, gate == edge.input, "rise" if after[gate] == 1 else "fall",
                 {net: before[net] for net in gates if net != gate}, ports, devices, text)


def stage_nodes(stage: Stage) -> dict[str, str]:
    """Node of the deck's top level on each port of the stage."""
    nodes = {}
    statics = sorted(stage.statics)
    for port in stage.ports:
        if port == stage.gate:
            nodes[port] = "gate"
        elif port == stage.output:
            nodes[port] = "out"
        elif port in stage.statics:
            nodes[port] = f"static{statics.index(port)}"
        else:
            nodes[port] = port
    return nodes


def stage_sources(target: drive.Target, stage: Stage) -> str:
    nodes = stage_nodes(stage)
    lines = [f"V{name:<8} {name:<8} 0 {voltage:g}" for name, voltage in target.rails.items() if name in nodes]
    for net, level in sorted(stage.statics.items()):
        node = nodes[net]
        lines.append(f"V{node:<8} {node:<8} 0 {target.conds.vdd if level else 0.0:g}")
    return "\n".join(lines)


def stage_cell(target: drive.Target, stage: Stage) -> Cell:
    return Cell(stage.name, stage.ports, stage.devices, stage.text, target.path)


def edge_fields(target: drive.Target, edge: ch.ArcEdge, stage: Stage) -> dict:
    return {"cellname": target.name, "output": edge.pin, "gate": stage.gate, "arc": f"{edge.input}->{edge.pin}",
            "edge": edge.out_edge, "side": " ".join(f"{n}={v}" for n, v in edge.side) or "none"}


# ------------------------------------------------------------------------
# Current table and capacitances
# ------------------------------------------------------------------------

def fine_timing(conds: ch.Conditions, transition: float, load: float, resistance: float, stretch: int) -> dict:
    """Stop time and steps of one gate or direct run (load in fF), with no step past FINE_STEP."""
    timing = ch.point_timing(conds, ch.Point(transition, load * 1e-3), resistance, stretch)
    step = f"{min(float(timing['tmax']), FINE_STEP):.6e}"
    return {**timing, "tmax": step, "tstep": step}


def grid(vdd: float, points: int = GRID_POINTS) -> list[float]:
    """Points from 0 to the supply, continued in the same step to PAST_RAIL of the supply past each rail."""
    past = round(PAST_RAIL * (points - 1))
    return [round(vdd * k / (points - 1), 9) for k in range(-past, points + past)]


def dc_run(target: drive.Target, edge: ch.ArcEdge, stage: Stage) -> ngspice.Run:
    """One dc sweep of the output per gate voltage, every grid point measured."""
    vdd = target.conds.vdd
    volts = grid(vdd)
    step = vdd / (GRID_POINTS - 1)
    point = deck.template("csm_dc_point.sp")
    blocks, expects = [], []
    for i, gate in enumerate(volts):
        measures = []
        for j, output in enumerate(volts):
            measures += [f"meas dc i_{i}_{j} find i(Vout) at={output:.9g}", f'echo "i_{i}_{j} = $&i_{i}_{j}"']
            expects.append(f"i_{i}_{j}")
        # the sweep runs half a step past the last point, so the last grid point lies inside it
        blocks.append(point.substitute(i=i, vg=f"{gate:.9g}", first=f"{volts[0]:.9g}",
                                       last=f"{volts[-1] + step / 2:.9g}", step=f"{step:.9g}",
                                       measures="\n".join(measures)))
    text = deck.render("csm_dc.sp", target.corner, stage_cell(target, stage), {
        **edge_fields(target, edge, stage), "sources": stage_sources(target, stage),
        "ports": " ".join(stage_nodes(stage)[port] for port in stage.ports), "stagename": stage.name,
        "points": "\n".join(blocks)})
    return ngspice.Run(f"{target.corner.name}/{target.name}/csm_dc_{edge_name(edge)}", text, expects)


def current_table(results: dict, vdd: float) -> Table:
    """Output current in A into the output node, by gate voltage (rows) and output voltage."""
    volts = grid(vdd)
    return Table(volts, volts, [[results[f"i_{i}_{j}"] for j in range(len(volts))] for i in range(len(volts))])


def bias_points(vdd: float) -> list[tuple[float, float]]:
    volts = grid(vdd, BIAS_POINTS)
    return [(gate, output) for gate in volts for output in volts]


def ac_run(target: drive.Target, edge: ch.ArcEdge, stage: Stage) -> ngspice.Run:
    point = deck.template("csm_ac_point.sp")
    blocks, expects = [], []
    for i, (gate, output) in enumerate(bias_points(target.conds.vdd)):
        blocks.append(point.substitute(i=i, vg=f"{gate:.9g}", vout=f"{output:.9g}", frequency=f"{AC_FREQUENCY:g}"))
        expects += [f"cout_{i}", f"cmiller_{i}"]
    text = deck.render("csm_ac.sp", target.corner, stage_cell(target, stage), {
        **edge_fields(target, edge, stage), "sources": stage_sources(target, stage),
        "ports": " ".join(stage_nodes(stage)[port] for port in stage.ports), "stagename": stage.name,
        "points": "\n".join(blocks)})
    return ngspice.Run(f"{target.corner.name}/{target.name}/csm_ac_{edge_name(edge)}", text, expects)


def capacitance_tables(results: dict, vdd: float) -> tuple[Table, Table]:
    """Output and gate-to-output capacitance in F over the bias grid."""
    volts = grid(vdd, BIAS_POINTS)
    width = len(volts)
    cout = [[results[f"cout_{i * width + j}"] for j in range(width)] for i in range(width)]
    cmiller = [[results[f"cmiller_{i * width + j}"] for j in range(width)] for i in range(width)]
    for row in cout:
        for value in row:
            if not value >= 0:
                raise FanloadError(f"output capacitance {value:.3g} F is negative")
    return Table(volts, volts, cout), Table(volts, volts, cmiller)


def edge_name(edge: ch.ArcEdge) -> str:
    side = "_".join(f"{name}{value}" for name, value in edge.side)
    return f"{edge.input}_{edge.pin}_{edge.out_edge}" + (f"_{side}" if side else "")


# ------------------------------------------------------------------------
# Gate waveform
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class GateCrossings:
    """One gate waveform, as times in s at swing shares from its start rail to its end rail."""
    swing:  tuple[float, ...]           # at 2, 4, ... 98 % of the swing
    kick:   float = 0.0                 # share at the Miller kick's extreme, zero or below
    tkick:  float | None = None
    into:   tuple[float, ...] = ()      # at -2, -4, ... % on the way into the kick
    out:    tuple[float, ...] = ()      # at the same levels on the way out

    def points(self, t_edge: float) -> list[tuple[float, float]]:
        """Piecewise-linear waveform: the start rail until the edge, the kick, the crossings and the tail."""
        found = [(0.0, 0.0), (t_edge, 0.0)]
        if self.tkick is not None:
            found += [(time, -GATE_STEP * (k + 1)) for k, time in enumerate(self.into)]
            found.append((self.tkick, self.kick))
            found += [(time, -GATE_STEP * (k + 1)) for k, time in reversed(list(enumerate(self.out)))]
        found += [(time, GATE_STEP * (k + 1)) for k, time in enumerate(self.swing)]

        # exponential tail from the last two crossings, each step halving what is left
        step = self.swing[-1] - self.swing[-2]
        left = 1.0 - GATE_STEP * len(self.swing)
        for k in range(1, TAIL_HALVINGS + 1):
            found.append((self.swing[-1] + k * step, 1.0 - left / 2 ** k))
        found.append((self.swing[-1] + (TAIL_HALVINGS + 1) * step, 1.0))
        for (first, _), (second, _) in zip(found, found[1:]):
            if second < first:
                raise FanloadError(f"gate crossings out of order: {second:.6g} s after {first:.6g} s")
        return found


def blend(first: GateCrossings, second: GateCrossings, weight: float) -> GateCrossings:
    """Crossings a share weight of the way from first to second; a kick only where both have one."""
    def mix(a, b):
        return tuple(x + weight * (y - x) for x, y in zip(a, b))

    swing = mix(first.swing, second.swing)
    if first.tkick is None or second.tkick is None:
        return GateCrossings(swing)
    levels = min(len(first.into), len(second.into))
    return GateCrossings(swing, first.kick + weight * (second.kick - first.kick),
                         first.tkick + weight * (second.tkick - first.tkick),
                         mix(first.into[:levels], second.into[:levels]), mix(first.out[:levels], second.out[:levels]))


@dataclass
class GateBank:
    """Gate waveforms of one input transition at a set of lumped loads."""
    transition: float                   # ns
    loads:      list[float]             # fF, ascending
    crossings:  list[GateCrossings]

    def at(self, load: float) -> GateCrossings:
        """Waveform at a load, linear in load between the two nearest; never outside the loads."""
        if not self.loads or load < self.loads[0] or load > self.loads[-1]:
            span = f"{self.loads[0]:g} to {self.loads[-1]:g} fF" if self.loads else "no loads"
            raise FanloadError(f"gate waveform asked at {load:.4g} fF, outside the bank's loads ({span}) at "
                               f"{self.transition:g} ns")
        upper = next(k for k, value in enumerate(self.loads) if value >= load)
        if upper == 0 or self.loads[upper] == load:
            return self.crossings[upper]
        low, high = self.loads[upper - 1], self.loads[upper]
        return blend(self.crossings[upper - 1], self.crossings[upper], (load - low) / (high - low))


def gate_run(target: drive.Target, edge: ch.ArcEdge, stage: Stage, transition: float, loads: list[float],
             resistance: float, stretch: int = 0) -> ngspice.Run:
    """The cell with its input ramp into each lumped load, the stage's gate crossings measured."""
    conds, vdd = target.conds, target.conds.vdd
    v_start, v_end = ch.edge_levels(edge.in_edge, vdd)
    g_start, g_end = ch.edge_levels(stage.gate_edge, vdd)
    direction, back = stage.gate_edge, ch.opposite(stage.gate_edge)
    point = deck.template("csm_gate_point.sp")
    blocks, expects, may_miss = [], [], []
    for i, load in enumerate(loads):
        timing = fine_timing(conds, transition, load, resistance, stretch)
        crossings, echoes = [], []
        for k in range(1, GATE_LEVELS + 1):
            level = g_start + k * GATE_STEP * (g_end - g_start)
            crossings.append(f"meas tran c{i}_{k} when gate_{i}={level:.6g} {direction}=1")
            echoes.append(f'echo "c{i}_{k} = $&c{i}_{k}"')
            expects.append(f"c{i}_{k}")
        for k in range(1, KICK_LEVELS + 1):
            level = g_start - k * GATE_STEP * (g_end - g_start)
            crossings.append(f"meas tran ki{i}_{k} when gate_{i}={level:.6g} {back}=1")
            crossings.append(f"meas tran ko{i}_{k} when gate_{i}={level:.6g} {direction}=1")
            echoes += [f'echo "ki{i}_{k} = $&ki{i}_{k}"', f'echo "ko{i}_{k} = $&ko{i}_{k}"']
            expects += [f"ki{i}_{k}", f"ko{i}_{k}"]
        blocks.append(point.substitute(
            i=i, cload=f"{load * 1e-15:.6e}", probe=drive.probe(target, stage.gate),
            extreme="min" if stage.gate_edge == "rise" else "max", inward="+" if stage.gate_edge == "rise" else "-",
            near=f"{KICK_NEAR * vdd:.6g}", back=back, direction=direction, crossings="\n".join(crossings),
            echoes="\n".join(echoes), **timing))
        expects += [f"kick_{i}", f"kin_{i}", f"kout_{i}", f"vend_{i}"]
        may_miss += [f"c{i}_*", f"ki{i}_*", f"ko{i}_*", f"kin_{i}", f"kout_{i}"]
    text = deck.render("csm_gate.sp", target.corner, target.cell(), {
        **edge_fields(target, edge, stage), "sources": "\n".join(drive.side_sources(target, edge)),
        "input": edge.input, "ramp": f"{conds.ramp(transition):.6e}", "v_start": f"{v_start:g}",
        "v_end": f"{v_end:g}", "t_edge": f"{ch.T_EDGE:.6e}", "ports": " ".join(target.ports),
        "points": "\n".join(blocks)})
    name = f"{target.corner.name}/{target.name}/csm_gate_{edge_name(edge)}_{transition:g}"
    return ngspice.Run(name, text, expects, may_miss)


def read_crossings(results: dict, i: int, vdd: float, gate_edge: str) -> GateCrossings | None:
    """One load's crossings; None where the gate had not finished its swing by the stop time."""
    g_start, g_end = ch.edge_levels(gate_edge, vdd)
    swing = [results[f"c{i}_{k}"] for k in range(1, GATE_LEVELS + 1)]
    if any(value is None for value in swing):
        share = (results[f"vend_{i}"] - g_start) / (g_end - g_start)
        if share >= 1 - GATE_STEP:
            raise FanloadError(f"gate crossing {GATE_STEP * 100 * (swing.index(None) + 1):g} % missing though "
                               f"the gate ends at {share * 100:.1f} % of its swing")
        return None
    kick = (results[f"kick_{i}"] - g_start) / (g_end - g_start)
    if abs(kick) * vdd < KICK_BAND:
        return GateCrossings(tuple(swing))
    if kick > 0:
        raise FanloadError(f"gate extreme at {kick * 100:.2f} % of the swing lies inside the swing")
    if results[f"kin_{i}"] is None or results[f"kout_{i}"] is None:
        raise FanloadError(f"gate kick of {kick * 100:.2f} % of the swing is not crossed both ways near its extreme")
    into, out = [], []
    for k in range(1, KICK_LEVELS + 1):
        pair = results[f"ki{i}_{k}"], results[f"ko{i}_{k}"]
        if (pair[0] is None) != (pair[1] is None):
            raise FanloadError(f"gate kick level -{k * GATE_STEP * 100:g} % crossed one way only")
        if pair[0] is None:
            break
        if len(into) < k - 1:
            raise FanloadError(f"gate kick level -{k * GATE_STEP * 100:g} % crossed past a level not crossed")
        into.append(pair[0])
        out.append(pair[1])
    for k in range(len(into) + 1, KICK_LEVELS + 1):
        if results[f"ki{i}_{k}"] is not None or results[f"ko{i}_{k}"] is not None:
            raise FanloadError(f"gate kick level -{k * GATE_STEP * 100:g} % crossed past a level not crossed")
    inside = sum(1 for k in range(1, KICK_LEVELS + 1) if k * GATE_STEP < -kick - KICK_NEAR)
    if len(into) < inside:
        raise FanloadError(f"gate kick to {kick * 100:.2f} % of the swing lacks its crossing of "
                           f"-{(len(into) + 1) * GATE_STEP * 100:g} %")
    tkick = (results[f"kin_{i}"] + results[f"kout_{i}"]) / 2
    return GateCrossings(tuple(swing), kick, tkick, tuple(into), tuple(out))


# ------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------

@dataclass
class Driver:
    """The current-source model of one arc edge's output stage at one corner."""
    cell:    str
    edge:    ch.ArcEdge
    conds:   ch.Conditions
    stage:   Stage
    current: Table                      # A into the output, by gate V and output V
    cout:    Table                      # F, by gate V and output V
    cmiller: Table                      # F, gate to output
    banks:   dict[float, GateBank] = field(default_factory=dict)     # by transition, ns

    def resistance(self) -> float:
        """Half the supply over the current into the output at half the supply with the gate at its end, ohm."""
        vdd = self.conds.vdd
        end = ch.edge_levels(self.stage.gate_edge, vdd)[1]
        amps = abs(interp.lookup(self.current, end, vdd / 2))
        if not amps > 0:
            raise FanloadError(f"{self.cell} {self.edge.label}: the output stage draws no current at half the supply")
        return vdd / 2 / amps

    def gate(self, transition: float, load: float) -> list[tuple[float, float]]:
        """Gate waveform as (s, V) points: the input ramp, or the bank's waveform at the load."""
        vdd = self.conds.vdd
        start, end = ch.edge_levels(self.stage.gate_edge, vdd)
        if self.stage.on_input:
            ramp = self.conds.ramp(transition)
            return [(0.0, start), (ch.T_EDGE, start), (ch.T_EDGE + ramp, end)]
        if transition not in self.banks:
            raise FanloadError(f"{self.cell} {self.edge.label}: no gate waveforms at {transition:g} ns")
        shares = self.banks[transition].at(load).points(ch.T_EDGE)
        return [(time, start + share * (end - start)) for time, share in shares]


def characterise(targets: list[tuple[drive.Target, ch.ArcEdge, Stage, dict[float, list[float]]]],
                 jobs: int | None = None) -> list[Driver]:
    """Current table, capacitances and gate waveforms of each arc edge, at the transitions and loads given."""
    runs = []
    for target, edge, stage, _ in targets:
        runs += [dc_run(target, edge, stage), ac_run(target, edge, stage)]
    tables = ngspice.run(runs, jobs=jobs, phase="ceff driver tables")
    drivers = []
    for k, (target, edge, stage, _) in enumerate(targets):
        vdd = target.conds.vdd
        cout, cmiller = capacitance_tables(tables[2 * k + 1], vdd)
        drivers.append(Driver(target.name, edge, target.conds, stage, current_table(tables[2 * k], vdd),
                              cout, cmiller))

    # gate waveforms, run again longer where the gate had not finished
    wanted = [(k, transition, loads) for k, (_, _, stage, banks) in enumerate(targets) if not stage.on_input
              for transition, loads in banks.items()]
    found: dict[tuple[int, float], list[GateCrossings | None]] = {
        (k, transition): [None] * len(loads) for k, transition, loads in wanted}
    todo = list(wanted)
    for stretch in range(ch.RERUNS + 1):
        if not todo:
            break
        runs = [gate_run(targets[k][0], targets[k][1], targets[k][2], transition, loads, drivers[k].resistance(),
                         stretch) for k, transition, loads in todo]
        again = []
        for (k, transition, loads), run, results in zip(todo, runs, ngspice.run(runs, jobs=jobs,
                                                                                phase="ceff gate waveforms")):
            target, edge, stage, _ = targets[k]
            for i, load in enumerate(loads):
                if found[(k, transition)][i] is not None:
                    continue
                try:
                    crossings = read_crossings(results, i, target.conds.vdd, stage.gate_edge)
                except FanloadError as error:
                    raise FanloadError(f"{target.name} {edge.label} at {transition:g} ns, {load:g} fF: {error}; "
                                       f"see the deck {run.name}") from None
                if crossings is None and stretch == ch.RERUNS:
                    raise FanloadError(f"{target.name} {edge.label} at {transition:g} ns, {load:g} fF: gate "
                                       f"{stage.gate} did not finish its swing after {ch.RERUNS} longer runs; "
                                       f"see the deck {run.name}")
                found[(k, transition)][i] = crossings
            if any(item is None for item in found[(k, transition)]):
                again.append((k, transition, loads))
        todo = again
    for k, transition, loads in wanted:
        drivers[k].banks[transition] = GateBank(transition, list(loads), found[(k, transition)])
    return drivers


# ------------------------------------------------------------------------
# Solve
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Waves:
    """Crossing times in s of the near and far ends, and the far end's share at the near crossings."""
    near:        dict[float, float]
    far:         dict[float, float]
    far_at_near: dict[float, float]


def shares(conds: ch.Conditions) -> list[float]:
    return sorted({conds.slew_low, conds.output_mid, conds.slew_high})


def solve(driver: Driver, pi: Pi, transition: float, gate: list[tuple[float, float]]) -> Waves:
    """The pi's node equations driven by the stage current, with its output and Miller capacitances."""
    conds = driver.conds
    start, end = ch.edge_levels(driver.edge.out_edge, conds.vdd)
    swing = end - start
    current = interp.Bilinear(driver.current)
    cout = interp.Bilinear(driver.cout)
    cmiller = interp.Bilinear(driver.cmiller)
    lowest = max(driver.current.index_2[0], driver.cout.index_2[0])
    highest = min(driver.current.index_2[-1], driver.cout.index_2[-1])
    gate_lowest = max(driver.current.index_1[0], driver.cout.index_1[0])
    gate_highest = min(driver.current.index_1[-1], driver.cout.index_1[-1])
    where = f"{driver.cell} {driver.edge.label} into {pi.text} at {transition:g} ns"
    for _, volt in gate:
        if not gate_lowest <= volt <= gate_highest:
            raise FanloadError(f"{where}: the gate waveform reaches {volt:.4g} V, outside the measured "
                               f"{gate_lowest:g} to {gate_highest:g} V")

    # time in ps and charge in fC, so current is in mA and capacitance in fF
    times = [time * 1e12 for time, _ in gate]
    volts = [volt for _, volt in gate]
    c1, c2, r = pi.c1, pi.c2, pi.r
    calls = [0]

    def drive_at(t: float, v: float, segment: int) -> tuple[float, float]:
        calls[0] += 1
        if calls[0] > MAX_EVALUATIONS:
            raise FanloadError(f"{where}: the solve took more than {MAX_EVALUATIONS} evaluations "
                               f"(at {t:.4g} ps, {v:.4g} V)")
        if segment < len(times) - 1:
            span = times[segment + 1] - times[segment]
            slope = (volts[segment + 1] - volts[segment]) / span
            vg = volts[segment] + slope * (t - times[segment])
        else:
            slope, vg = 0.0, volts[-1]
        amps = current(vg, v) * 1e3 + cmiller(vg, v) * 1e15 * slope
        return amps, cout(vg, v) * 1e15

    def rhs_for(segment: int):
        if pi.lumped:
            def rhs(t, y):
                amps, own = drive_at(t, y[0], segment)
                return [amps / (c1 + c2 + own)]
        else:
            def rhs(t, y):
                amps, own = drive_at(t, y[0], segment)
                wire = (y[0] - y[1]) / r
                return [(amps - wire) / (c1 + own), wire / c2]
        return rhs

    if not pi.lumped and c1 + min(min(row) for row in driver.cout.values) * 1e15 <= 0:
        raise FanloadError(f"{where}: no capacitance at the near end")
    levels = shares(conds)
    nodes = 1 if pi.lumped else 2
    pairs = [(node, level) for node in range(nodes) for level in levels]

    def crossing(node: int, level: float, last: bool):
        def event(t, y):
            return (y[node] - start) / swing - level
        event.direction = 1
        event.terminal = last
        return event

    events = [crossing(node, level, (node, level) == pairs[-1]) for node, level in pairs]
    timing = ch.point_timing(conds, ch.Point(transition, pi.total * 1e-3), driver.resistance() + pi.r * 1e3, 0)
    stop = max(float(timing["tstop"]) * 1e12, times[-1])

    # one solve per straight piece of the gate waveform, so no step strides a corner of it
    found: dict[tuple[int, float], float] = {}
    pieces = []
    state, t = [start] * nodes, 0.0
    for stretch in range(ch.RERUNS + 1):
        limit = stop * 2 ** stretch
        corners = [time for time in times if t < time < limit] + [limit]
        finished = False
        for corner in corners:
            segment = max(k for k, time in enumerate(times) if time <= t)
            solution = solve_ivp(rhs_for(segment), (t, corner), state, method="LSODA", rtol=RTOL, atol=ATOL,
                                 events=events, dense_output=True)
            if not solution.success:
                raise FanloadError(f"{where}: the solve failed: {solution.message}")

            # trial steps may look past the grids; an accepted step must not
            outside = [k for k, v in enumerate(solution.y[0]) if not lowest <= v <= highest]
            if outside:
                k = outside[0]
                raise FanloadError(f"{where}: the near end reaches {solution.y[0][k]:.4g} V at "
                                   f"{solution.t[k]:.4g} ps, outside the measured {lowest:g} to {highest:g} V")
            pieces.append((t, float(solution.t[-1]), solution.sol))
            for pair, hits in zip(pairs, solution.t_events):
                if len(hits) and pair not in found:
                    found[pair] = float(hits[0])
            state, t = list(solution.y[:, -1]), float(solution.t[-1])
            if solution.status == 1:
                finished = True
                break
        if finished:
            break
    else:
        raise FanloadError(f"{where}: the far end did not reach {levels[-1] * 100:g} % after {ch.RERUNS} "
                           f"longer solves")

    def far_share(time: float) -> float:
        for first, last, dense in pieces:
            if first <= time <= last:
                return (float(dense(time)[nodes - 1]) - start) / swing
        raise FanloadError(f"{where}: no solution at {time:.4g} ps")

    for node, level in pairs:
        if (node, level) not in found:
            raise FanloadError(f"{where}: no crossing of {level * 100:g} % at the {'near' if node == 0 else 'far'} end")
    near = {level: found[(0, level)] * 1e-12 for level in levels}
    far = {level: found[(nodes - 1, level)] * 1e-12 for level in levels}
    return Waves(near, far, {level: far_share(found[(0, level)]) for level in levels})


# ------------------------------------------------------------------------
# Ceff and figures
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    near_delay: float               # ns
    near_slew:  float               # ns
    far_delay:  float
    far_slew:   float
    ceff:       float               # fF, charge matched up to the delay threshold
    ceff2080:   float               # fF, charge matched over the slew window


@dataclass(frozen=True)
class Result:
    figures: Figures | None         # None where the model failed at the point
    solves:  int
    method:  str                    # first solve, iterated, bracketed or at C1 + C2
    failure: str = ""               # why the model gave no figures


def charge_match(pi: Pi, conds: ch.Conditions, far_share: float) -> float:
    """Lumped capacitance taking the pi's charge up to the delay threshold, fF."""
    return pi.c1 + pi.c2 * far_share / conds.output_mid


def slew_match(pi: Pi, conds: ch.Conditions, low_share: float, high_share: float) -> float:
    span = conds.slew_high - conds.slew_low
    return (span * pi.c1 + pi.c2 * (high_share - low_share)) / span


def figures(driver: Driver, pi: Pi, transition: float, waves: Waves) -> Figures:
    conds = driver.conds
    t_input = ch.T_EDGE + conds.ramp(transition) * conds.input_mid
    low, mid, high = conds.slew_low, conds.output_mid, conds.slew_high
    return Figures(
        near_delay=(waves.near[mid] - t_input) * 1e9,
        near_slew=conds.transition(waves.near[high] - waves.near[low]),
        far_delay=(waves.far[mid] - t_input) * 1e9,
        far_slew=conds.transition(waves.far[high] - waves.far[low]),
        ceff=charge_match(pi, conds, waves.far_at_near[mid]),
        ceff2080=slew_match(pi, conds, waves.far_at_near[low], waves.far_at_near[high]))


def effective(driver: Driver, pi: Pi, transition: float, rule: str = "iterated") -> Result:
    """Ceff and the figures of one pi load; the gate waveform taken at Ceff (iterated) or at C1 + C2."""
    if rule not in RULES:
        raise FanloadError(f"unknown gate-waveform rule {rule!r}")
    where = f"{driver.cell} {driver.edge.label} into {pi.text} at {transition:g} ns"
    solves = [0]

    def run(load: float) -> tuple[Waves, float]:
        solves[0] += 1
        waves = solve(driver, pi, transition, driver.gate(transition, load))
        return waves, charge_match(pi, driver.conds, waves.far_at_near[driver.conds.output_mid])

    if driver.stage.on_input or rule == "total":
        waves, _ = run(pi.total)
        method = "first solve" if driver.stage.on_input else "at C1 + C2"
        return Result(figures(driver, pi, transition, waves), solves[0], method)

    ceff = pi.total
    for _ in range(CEFF_ITERATIONS):
        waves, matched = run(ceff)
        if abs(matched - ceff) < CEFF_STEP:
            return Result(figures(driver, pi, transition, waves), solves[0], "iterated")
        if not 0 <= matched <= pi.total:
            break
        ceff = matched

    # the Miller kick can put the root below C1, so the bracket starts at zero
    def gap(load: float) -> float:
        return run(load)[1] - load

    if gap(0.0) * gap(pi.total) > 0:
        raise FanloadError(f"{where}: Ceff did not converge by iteration and [0, {pi.total:g}] fF does not "
                           f"bracket it")
    try:
        root = brentq(gap, 0.0, pi.total, xtol=CEFF_STEP / 2, maxiter=CEFF_ITERATIONS)
    except RuntimeError as error:
        raise FanloadError(f"{where}: the bracketed Ceff solve failed: {error}") from None
    waves, _ = run(root)
    return Result(figures(driver, pi, transition, waves), solves[0], "bracketed")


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
    from . import verify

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
# Direct runs
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Load:
    """One point: an input transition in ns into a pi load."""
    transition: float
    pi:         Pi


def direct_run(target: drive.Target, edge: ch.ArcEdge, loads: list[Load], resistance: float,
               stretch: int = 0) -> ngspice.Run:
    """The cell's own netlist with the table's side state and input ramp into each pi load."""
    conds, vdd = target.conds, target.conds.vdd
    lumped = {load.pi.lumped for load in loads}
    if len(lumped) != 1:
        raise FanloadError("one direct deck holds lumped or wired loads, not both")
    v_start, v_end = ch.edge_levels(edge.in_edge, vdd)
    low, high = conds.slew_low * vdd, conds.slew_high * vdd
    first, second = (low, high) if edge.out_edge == "rise" else (high, low)
    point = deck.template("ceff_direct_point.sp")
    blocks, expects, may_miss = [], [], []
    for i, load in enumerate(loads):
        pi = load.pi
        timing = fine_timing(conds, load.transition, pi.total, resistance + pi.r * 1e3, stretch)
        blocks.append(point.substitute(
            i=i, c1=f"{pi.c1 * 1e-15:.6e}", rwire=f"{max(pi.r, 1e-6) * 1e3:.6e}", c2=f"{pi.c2 * 1e-15:.6e}",
            input=edge.input, output=edge.pin, v_in_mid=f"{conds.input_mid * vdd:.6g}",
            v_out_mid=f"{conds.output_mid * vdd:.6g}", in_dir=edge.in_edge, out_dir=edge.out_edge,
            v_first=f"{first:.6g}", v_second=f"{second:.6g}", **timing))
        names = [f"{name}_{i}" for name in ("dnear", "snear", "dfar", "sfar", "farmid", "farlow", "farhigh")]
        expects += names + [f"vbegin_{i}", f"vend_{i}"]
        may_miss += names
    wire = f"Vwire {edge.pin} far 0" if lumped.pop() else f"Rwire {edge.pin} far 'rwire'"
    text = deck.render("ceff_direct.sp", target.corner, target.cell(), {
        "cellname": target.name, "arc": f"{edge.input}->{edge.pin}", "edge": edge.out_edge,
        "side": " ".join(f"{n}={v}" for n, v in edge.side) or "none",
        "sources": "\n".join(drive.side_sources(target, edge)), "input": edge.input,
        "v_start": f"{v_start:g}", "v_end": f"{v_end:g}", "t_edge": f"{ch.T_EDGE:.6e}",
        "ports": " ".join(target.ports), "output": edge.pin, "wire": wire, "points": "\n".join(blocks)})
    name = f"{target.corner.name}/{target.name}/ceff_direct_{edge_name(edge)}_{len(loads)}"
    return ngspice.Run(name, text, expects, may_miss)


def read_direct(results: dict, i: int, load: Load, conds: ch.Conditions, out_edge: str) -> Figures | None:
    """Figures of one direct point; None where the far end had not finished by the stop time."""
    names = ("dnear", "snear", "dfar", "sfar", "farmid", "farlow", "farhigh")
    values = {name: results[f"{name}_{i}"] for name in names}
    start, end = ch.edge_levels(out_edge, conds.vdd)
    if any(value is None for value in values.values()):
        still = ch.PointResult(None, None, None, results[f"vbegin_{i}"], results[f"vend_{i}"])
        if still.still(conds.vdd):
            raise FanloadError(f"the output never moved at {load.transition:g} ns into {load.pi.text}")
        finished = (results[f"vend_{i}"] - start) / (end - start) >= conds.slew_high
        if finished:
            missing = ", ".join(name for name, value in values.items() if value is None)
            raise FanloadError(f"{missing} missing at {load.transition:g} ns into {load.pi.text} though the far "
                               f"end finished its edge")
        return None

    def share(volts: float) -> float:
        return (volts - start) / (end - start)

    return Figures(
        near_delay=values["dnear"] * 1e9, near_slew=conds.transition(values["snear"]),
        far_delay=values["dfar"] * 1e9, far_slew=conds.transition(values["sfar"]),
        ceff=charge_match(load.pi, conds, share(values["farmid"])),
        ceff2080=slew_match(load.pi, conds, share(values["farlow"]), share(values["farhigh"])))


def direct(requests: list[tuple[drive.Target, ch.ArcEdge, list[Load], float]],
           jobs: int | None = None) -> list[list[Figures]]:
    """Direct figures of every load of every request (with the driver's resistance in ohm, to size the runs),
    in decks of at most CHUNK_POINTS points, run again longer where the far end had not finished."""
    found: list[list[Figures | None]] = [[None] * len(loads) for _, _, loads, _ in requests]
    todo = [(k, i) for k, (_, _, loads, _) in enumerate(requests) for i in range(len(loads))]
    for stretch in range(ch.RERUNS + 1):
        if not todo:
            break
        groups: dict[tuple[int, bool], list[int]] = {}
        for k, i in todo:
            groups.setdefault((k, requests[k][2][i].pi.lumped), []).append(i)
        pieces, runs = [], []
        for (k, _), members in groups.items():
            target, edge, loads, resistance = requests[k]
            for part in ch.chunks(members):
                run = direct_run(target, edge, [loads[i] for i in part], resistance, stretch)
                run.name += f"_from{part[0]}"
                pieces.append((k, part))
                runs.append(run)
        order = sorted(range(len(runs)), key=lambda n: len(pieces[n][1]), reverse=True)
        outputs: list[dict] = [{}] * len(runs)
        for n, results in zip(order, ngspice.run([runs[n] for n in order], jobs=jobs, phase="ceff direct runs")):
            outputs[n] = results
        todo = []
        for (k, part), run, results in zip(pieces, runs, outputs):
            target, edge, loads, _ = requests[k]
            for position, i in enumerate(part):
                try:
                    figures = read_direct(results, position, loads[i], target.conds, edge.out_edge)
                except FanloadError as error:
                    raise FanloadError(f"{target.name} {edge.label}: {error}; see the deck {run.name}") from None
                if figures is None and stretch == ch.RERUNS:
                    raise FanloadError(f"{target.name} {edge.label}: far end not finished at "
                                       f"{loads[i].transition:g} ns into {loads[i].pi.text} after {ch.RERUNS} "
                                       f"longer runs; see the deck {run.name}")
                if figures is None:
                    todo.append((k, i))
                found[k][i] = figures
    return found  # type: ignore[return-value]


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


# ------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------

@dataclass
class Spec:
    """One arc edge of one cell with what its points need."""
    target:     drive.Target
    edge:       ch.ArcEdge
    stage:      Stage
    delay:      Table               # written cell_rise or cell_fall
    transition: Table               # written rise_transition or fall_transition
    loads:      list[Load]

    @property
    def label(self) -> str:
        return f"{kit.short_name(self.target.name)} {self.edge.input}->{self.edge.pin} {self.edge.out_edge}"

    def bank_loads(self) -> list[float]:
        """Zero, the written table's loads, and the largest total past them, in fF."""
        loads = {0.0} | {round(load * 1e3, 9) for load in self.delay.index_2}
        largest = max(load.pi.total for load in self.loads)
        if largest > max(loads):
            loads.add(largest)
        return sorted(loads)


@dataclass
class Outcome:
    spec:    Spec
    load:    Load
    model:   Result
    total:   Result                 # gate waveform at C1 + C2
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
    """Arc edges of one cell, each with its stage and written tables, at the given loads."""
    from . import liberty, switch, verify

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
        specs.append(Spec(target, edge, find_stage(target, edge, model), delay, transition, list(loads)))
    return specs


def _solve_task(task: tuple) -> tuple[Result, Result]:
    """Both gate rules at one point; a model that fails there is a failed result, never a figure."""
    driver, load = task
    found = []
    for rule in RULES:
        if found and driver.stage.on_input:
            found.append(found[0])      # with the input as gate both rules are the same first solve
            continue
        try:
            found.append(effective(driver, load.pi, load.transition, rule))
        except FanloadError as error:
            found.append(Result(None, 0, "failed", str(error)))
    return found[0], found[1]


def evaluate(specs: list[Spec], jobs: int | None = None, bounds: dict[str, Bound] | None = None) -> list[Outcome]:
    """Model, Liberty view and direct run of every load of every spec."""
    import concurrent.futures
    import sys

    bounds = bounds or class_bounds()
    wanted = [(spec.target, spec.edge, spec.stage,
               {transition: spec.bank_loads() for transition in sorted({load.transition for load in spec.loads})})
              for spec in specs]
    drivers = characterise(wanted, jobs)
    directs = direct([(spec.target, spec.edge, spec.loads, driver.resistance())
                      for spec, driver in zip(specs, drivers)], jobs)

    tasks = [(k, i) for k, spec in enumerate(specs) for i in range(len(spec.loads))]
    workers = min(jobs or ngspice.default_jobs(), max(len(tasks), 1))
    solved: dict[tuple[int, int], tuple[Result, Result]] = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_solve_task, (drivers[k], specs[k].loads[i])): (k, i) for k, i in tasks}
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            solved[futures[future]] = future.result()
            if len(tasks) >= ngspice.PROGRESS_FROM:
                print(f"fanload: ceff solves {done}/{len(tasks)} points", file=sys.stderr, flush=True)

    outcomes = []
    for k, i in tasks:
        spec, load = specs[k], specs[k].loads[i]
        model, total = solved[(k, i)]
        bound = bounds[arc_class(spec.edge)]
        if model.failure:
            outcomes.append(Outcome(spec, load, model, total, None, directs[k][i], [], bound))
            continue
        view = liberty_view(spec.delay, spec.transition, load.transition, model.figures)
        outcomes.append(Outcome(spec, load, model, total, view, directs[k][i],
                                judge(model.figures, view, directs[k][i], bound), bound))
    return outcomes


# ------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------

def sweep_transitions(cell: str, corner_name: str, edge: ch.ArcEdge) -> tuple[float, float]:
    """The first and the middle input transition of the kit's index for the arc."""
    from . import liberty

    axes = liberty.grid(corner_name, cell).delay.get((edge.pin, edge.input))
    if axes is None:
        raise FanloadError(f"{cell}: the shipped file has no table for {edge.input}->{edge.pin}")
    index = ch.index(axes.index_1)
    return index[0], index[len(index) // 2]


def sweep_specs(cells: list[str], corner_name: str, lib_dir: Path = Path("build/lib"),
                netlist_path=None) -> list[Spec]:
    specs = []
    for cell in cells:
        for spec in specs_for(cell, corner_name, [], lib_dir, netlist_path):
            first, middle = sweep_transitions(cell, corner_name, spec.edge)
            spec.loads = [Load(transition, pi) for transition in (first, middle) for pi in sweep_loads()]
            specs.append(spec)
    return specs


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
    from . import library

    rows = library.pending_keys(pending)
    missed = left_out(outcomes)
    swept = {pending_key(outcome.spec) for outcome in outcomes}
    unlisted = sorted(key for key in missed if key not in rows)
    stale = sorted(key for key in rows if key.startswith(PENDING_PREFIX) and key in swept and key not in missed)
    return unlisted, stale


# ------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------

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


# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

HISTOGRAM_EDGES = (-10.0, -5.0, -4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 10.0)   # % of the direct figure
HISTOGRAM_FIGURES = ("near delay", "near slew", "far delay", "far slew", "Ceff", "view delay", "view slew")


def errors_of(outcome: Outcome) -> dict[str, tuple[float, float]]:
    """Value and direct figure of every reported figure of one point the model solved."""
    model, direct_figures, view = outcome.model.figures, outcome.direct, outcome.view
    found = {name.replace("_", " "): (getattr(model, name), getattr(direct_figures, name)) for name in FIGURES}
    found["Ceff"] = (model.ceff, direct_figures.ceff)
    found["view delay"] = (view.delay, direct_figures.near_delay)
    found["view slew"] = (view.slew, direct_figures.near_slew)
    return found


def histogram_bin(percent: float) -> int:
    """Bin of an error in % of the direct figure; an edge value falls in the bin above it."""
    return sum(1 for edge in HISTOGRAM_EDGES if percent >= edge)


def bin_labels() -> list[str]:
    edges = HISTOGRAM_EDGES
    labels = [f"below {edges[0]:g} %"]
    labels += [f"{low:g} to {high:g} %" for low, high in zip(edges, edges[1:])]
    return labels + [f"{edges[-1]:g} % and above"]


def histogram(outcomes: list[Outcome]) -> list[list[str]]:
    """Counts of points by error bin and figure, with a last row for points the model did not solve."""
    counts = {name: [0] * (len(HISTOGRAM_EDGES) + 1) for name in HISTOGRAM_FIGURES}
    failed = sum(1 for outcome in outcomes if outcome.model.failure)
    for outcome in outcomes:
        if outcome.model.failure:
            continue
        for name, (value, reference) in errors_of(outcome).items():
            counts[name][histogram_bin((value - reference) / abs(reference) * 100)] += 1
    rows = [[label] + [str(counts[name][k]) for name in HISTOGRAM_FIGURES] for k, label in enumerate(bin_labels())]
    return rows + [["no model figure"] + [str(failed)] * len(HISTOGRAM_FIGURES)]


def error_text(check: Check) -> str:
    scale, unit = (1e3, "ps") if check.unit == "ns" else (1.0, "fF")
    percent = check.error / abs(check.direct) * 100 if check.direct else math.inf
    return f"{check.error * scale:+.2f} {unit} ({percent:+.2f} %)"


def rule_checks(outcome: Outcome, rule: str) -> list[Check] | None:
    """The gated figures of one point under a gate-waveform rule; None where the model failed there."""
    result = outcome.model if rule == "iterated" else outcome.total
    if result.failure:
        return None
    if rule == "iterated":
        return outcome.checks
    view = liberty_view(outcome.spec.delay, outcome.spec.transition, outcome.load.transition, result.figures)
    return judge(result.figures, view, outcome.direct, outcome.bound)


GATED = ("near delay", "near slew", "far delay", "far slew", "Ceff", "view delay")


def class_rows(outcomes: list[Outcome], rule: str = "iterated") -> list[list[str]]:
    """Per class and figure: points within the bound, the worst error, its share of the bound and its point."""
    rows = []
    for name in CLASSES:
        members = [outcome for outcome in outcomes if outcome.cls == name]
        if not members:
            continue
        judged = [(outcome, rule_checks(outcome, rule)) for outcome in members]
        solved = [(outcome, checks) for outcome, checks in judged if checks is not None]
        for k, figure in enumerate(GATED):
            if not solved:
                rows.append([name, figure, f"0 of {len(members)}", "-", "-", "no point solved"])
                continue
            picked = [(checks[k], outcome) for outcome, checks in solved]
            check, outcome = worst_pair(picked)
            within = sum(1 for candidate, _ in picked if candidate.ok)
            rows.append([name, figure, f"{within} of {len(members)}", error_text(check), f"{check.ratio:.2f}",
                         outcome.where])
    return rows


def strong_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """The strong-shield points: delay and Ceff under the model, its Liberty view, at C1 + C2, in OpenSTA and
    in ngspice."""
    rows = []
    for outcome in outcomes:
        if outcome.load.pi != STRONG_SHIELD:
            continue
        lumped = interp.lookup(outcome.spec.delay, outcome.load.transition, outcome.load.pi.total * 1e-3)
        model, total, found = outcome.model.figures, outcome.total.figures, outcome.opensta
        row = [outcome.spec.label, f"{outcome.load.transition:g}",
               f"{outcome.direct.near_delay * 1e3:.1f}",
               "failed" if model is None else f"{model.near_delay * 1e3:.1f}",
               "-" if outcome.view is None else f"{outcome.view.delay * 1e3:.1f}", f"{lumped * 1e3:.1f}"]
        if found is not None:
            row.append(f"{found.near_delay * 1e3:.1f}")
        row += [f"{outcome.direct.ceff:.2f}", "failed" if model is None else f"{model.ceff:.2f}",
                "failed" if total is None else f"{total.ceff:.2f}"]
        if found is not None:
            row.append(f"{found.ceff:.2f}")
        rows.append(row + ["yes" if outcome.ok else "no"])
    return rows


def strong_header(outcomes: list[Outcome]) -> list[str]:
    header = ["arc edge", "transition ns", "ngspice delay ps", "model delay ps", "view delay ps",
              "table at C1 + C2 ps"]
    with_sta = any(outcome.opensta is not None for outcome in outcomes)
    header += ["OpenSTA delay ps"] if with_sta else []
    header += ["ngspice Ceff fF", "model Ceff fF", "Ceff at C1 + C2 rule fF"]
    header += ["OpenSTA Ceff fF"] if with_sta else []
    return header + ["within bound"]


FAULT_CASE = ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", "X")


def shield_case_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """The strong shield on inputiso1p_1 A->X at the first transition: every figure of all four."""
    picked = [outcome for outcome in outcomes
              if outcome.load.pi == STRONG_SHIELD and outcome.opensta is not None
              and (outcome.spec.target.name, outcome.spec.edge.input, outcome.spec.edge.pin) == FAULT_CASE]
    if not picked:
        return []
    first = min(outcome.load.transition for outcome in picked)
    rows = []
    for outcome in sorted((outcome for outcome in picked if outcome.load.transition == first),
                          key=lambda outcome: outcome.spec.edge.out_edge, reverse=True):
        model, view, found, measured = outcome.model.figures, outcome.view, outcome.opensta, outcome.direct
        for name in FIGURES + ("ceff",):
            scale, digits, unit = (1.0, 2, "fF") if name == "ceff" else (1e3, 1, "ps")
            label = "Ceff" if name == "ceff" else name.replace("_", " ")
            view_value = None if view is None else {"near_delay": view.delay, "near_slew": view.slew}.get(name)
            rows.append([f"{outcome.spec.edge.out_edge}", f"{label} {unit}",
                         "failed" if model is None else f"{getattr(model, name) * scale:.{digits}f}",
                         "-" if view_value is None else f"{view_value * scale:.{digits}f}",
                         f"{getattr(found, name) * scale:.{digits}f}",
                         f"{getattr(measured, name) * scale:.{digits}f}"])
    return rows


SHIELD_CASE_HEADER = ["output edge", "figure", "model", "Liberty view", "OpenSTA", "ngspice"]
STA_FIGURES = ("near delay", "near slew", "far delay", "far slew", "Ceff")


def sta_class_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """Per class and figure, the worst error of the model, its Liberty view and OpenSTA on the points that the
    model solved, with OpenSTA's count within the bound."""
    rows = []
    for name in CLASSES:
        members = [outcome for outcome in outcomes if outcome.cls == name and not outcome.model.failure
                   and outcome.opensta is not None]
        if not members:
            continue
        for k, figure in enumerate(STA_FIGURES):
            model_worst = worst([outcome.checks[k] for outcome in members])
            sta_picked = [sta_checks(outcome)[k] for outcome in members]
            sta_worst = worst(sta_picked)
            view_text = "-"
            if figure in ("near delay", "near slew"):
                view_worst = worst([view_check(outcome, figure) for outcome in members])
                view_text = error_text(view_worst)
            rows.append([name, figure, error_text(model_worst), view_text, error_text(sta_worst),
                         f"{sum(1 for check in sta_picked if check.ok)} of {len(members)}"])
    return rows


STA_CLASS_HEADER = ["class", "figure", "model worst", "Liberty view worst", "OpenSTA worst", "OpenSTA within bound"]


def view_check(outcome: Outcome, figure: str) -> Check:
    """The Liberty view's near delay or near slew against the direct run under the class bound."""
    value, reference = ((outcome.view.delay, outcome.direct.near_delay) if figure == "near delay"
                        else (outcome.view.slew, outcome.direct.near_slew))
    return Check(f"view {figure.split()[-1]}", value, reference, outcome.bound.allowed(reference), "ns")


def widest_apart(found: list[tuple[Apart, object]]) -> tuple[Apart, object]:
    """The pair whose OpenSTA and Liberty view figures lie furthest apart; the first where two are equally far."""
    if not found:
        raise FanloadError("no points apart to pick the widest of")
    widest = found[0]
    for pair in found[1:]:
        if abs(pair[0].opensta - pair[0].view) > abs(widest[0].opensta - widest[0].view):
            widest = pair
    return widest


def apart_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """Per class and near figure: points where OpenSTA and the Liberty view differ past the bound, which of the
    two is nearer ngspice, and the widest difference."""
    rows = []
    for name in CLASSES:
        members = [outcome for outcome in outcomes if outcome.cls == name and outcome.opensta is not None
                   and outcome.view is not None]
        if not members:
            continue
        for figure in ("near delay", "near slew"):
            found = [(item, outcome) for outcome in members for item in apart(outcome) if item.figure == figure]
            if not found:
                rows.append([name, figure, f"0 of {len(members)}", "0", "0", "-", "-"])
                continue
            widest, owner = widest_apart(found)
            rows.append([name, figure, f"{len(found)} of {len(members)}",
                         str(sum(1 for item, _ in found if item.nearer == "the Liberty view")),
                         str(sum(1 for item, _ in found if item.nearer == "OpenSTA")),
                         f"{(widest.opensta - widest.view) * 1e3:+.2f} ps", owner.where])
    return rows


APART_HEADER = ["class", "figure", "points apart", "view nearer", "OpenSTA nearer", "widest, OpenSTA less view",
                "point"]


CLASS_HEADER     = ["class", "figure", "within bound", "worst error", "of bound", "point"]
HISTOGRAM_HEADER = ["error"] + list(HISTOGRAM_FIGURES)


def point_rows(outcome: Outcome) -> list[list[str]]:
    """One point's figures: model, the C1 + C2 rule, Liberty view, OpenSTA where it ran, ngspice and the errors."""
    model, total, view, measured = outcome.model.figures, outcome.total.figures, outcome.view, outcome.direct
    found = outcome.opensta
    checks = {check.figure: check for check in outcome.checks}

    def value(figures, name: str, scale: float, digits: int) -> str:
        return "failed" if figures is None else f"{getattr(figures, name) * scale:.{digits}f}"

    def with_sta(row: list[str], sta_value: str, sta_error: str) -> list[str]:
        if found is None:
            return row
        return row[:4] + [sta_value] + row[4:7] + [sta_error] + row[7:]

    rows = []
    for name in FIGURES:
        label = name.replace("_", " ")
        check = checks.get(label)
        view_value = None if view is None else {"near_delay": view.delay, "near_slew": view.slew}.get(name)
        view_error = "-" if view_value is None else f"{(view_value - getattr(measured, name)) * 1e3:+.2f}"
        row = [f"{label} ps", value(model, name, 1e3, 2), value(total, name, 1e3, 2),
               "-" if view_value is None else f"{view_value * 1e3:.2f}", value(measured, name, 1e3, 2),
               "-" if check is None else f"{check.error * 1e3:+.2f}", view_error,
               f"{outcome.bound.allowed(getattr(measured, name)) * 1e3:.2f}"]
        sta_error = "" if found is None else f"{(getattr(found, name) - getattr(measured, name)) * 1e3:+.2f}"
        rows.append(with_sta(row, value(found, name, 1e3, 2), sta_error))
    check = checks.get("Ceff")
    row = ["Ceff fF", value(model, "ceff", 1, 3), value(total, "ceff", 1, 3), "-",
           value(measured, "ceff", 1, 3), "-" if check is None else f"{check.error:+.3f}", "-",
           f"{ceff_allowed(measured.ceff):.3f}"]
    rows.append(with_sta(row, value(found, "ceff", 1, 3),
                         "" if found is None else f"{found.ceff - measured.ceff:+.3f}"))
    row = ["Ceff2080 fF", value(model, "ceff2080", 1, 3), value(total, "ceff2080", 1, 3), "-",
           value(measured, "ceff2080", 1, 3),
           "-" if model is None else f"{model.ceff2080 - measured.ceff2080:+.3f}", "-", "-"]
    rows.append(with_sta(row, "-", "-"))
    return rows


POINT_HEADER = ["figure", "model", "gate at C1 + C2", "Liberty view", "ngspice", "model error", "view error", "bound"]
POINT_STA_HEADER = ["figure", "model", "gate at C1 + C2", "Liberty view", "OpenSTA", "ngspice", "model error",
                    "view error", "OpenSTA error", "bound"]


def misses(outcome: Outcome) -> list[str]:
    if outcome.model.failure:
        return [f"miss: the model gave no figures: {outcome.model.failure}"]
    lines = []
    for check in outcome.checks:
        if not check.ok:
            scale, unit = (1e3, "ps") if check.unit == "ns" else (1.0, "fF")
            lines.append(f"miss: {check.figure} is {check.error * scale:+.2f} {unit} from ngspice "
                         f"({check.value * scale:.2f} against {check.direct * scale:.2f}), past its bound of "
                         f"{check.allowed * scale:.2f} {unit}")
    return lines


def point_report(outcome: Outcome, left: bool = False) -> str:
    from .report import columns

    spec = outcome.spec
    side = " ".join(f"{n}={v}" for n, v in spec.edge.side) or "none"
    lines = [f"{spec.target.name} {spec.edge.input}->{spec.edge.pin} {spec.edge.out_edge} under {side}, "
             f"{outcome.load.transition:g} ns into {outcome.load.pi.text} at {spec.target.corner.name}",
             f"output-stage gate {spec.stage.gate} ({'the input' if spec.stage.on_input else 'internal'}), "
             f"Ceff {outcome.model.method} in {outcome.model.solves} solves"]
    if left:
        lines.append(f"note: this arc edge is left out of the Ceff results; {pending_key(spec)} stands in "
                     f"signoff/pending")
    lines += columns(POINT_HEADER if outcome.opensta is None else POINT_STA_HEADER, point_rows(outcome))
    lines += misses(outcome) or ["every gated figure within its bound"]
    if outcome.opensta is not None:
        near, resistance, far = outcome.opensta.pi
        lines.append(f"OpenSTA (not gated) reduced the net to {near:.3f} fF near, {resistance:.3f} kohm and "
                     f"{far:.3f} fF far, with Ceff {outcome.opensta.ceff:.3f} fF")
        lines += [apart_note(outcome, item) for item in apart(outcome)]
    return "\n".join(lines)


def point_json(outcome: Outcome) -> dict:
    def figures_json(result: Result) -> dict:
        if result.failure:
            return {"failure": result.failure}
        figures = result.figures
        return {"near_delay_ns": figures.near_delay, "near_slew_ns": figures.near_slew,
                "far_delay_ns": figures.far_delay, "far_slew_ns": figures.far_slew,
                "ceff_ff": figures.ceff, "ceff2080_ff": figures.ceff2080, "method": result.method,
                "solves": result.solves}

    spec, measured = outcome.spec, outcome.direct
    return {"cell": spec.target.name, "corner": spec.target.corner.name, "arc": f"{spec.edge.input}->{spec.edge.pin}",
            "output_edge": spec.edge.out_edge, "side": dict(spec.edge.side), "transition_ns": outcome.load.transition,
            "pi": {"c1_ff": outcome.load.pi.c1, "r_kohm": outcome.load.pi.r, "c2_ff": outcome.load.pi.c2},
            "gate": spec.stage.gate, "gate_is_input": spec.stage.on_input,
            "model": figures_json(outcome.model), "gate_at_total": figures_json(outcome.total),
            "liberty_view": None if outcome.view is None else {"delay_ns": outcome.view.delay,
                                                                "slew_ns": outcome.view.slew},
            "ngspice": {"near_delay_ns": measured.near_delay, "near_slew_ns": measured.near_slew,
                        "far_delay_ns": measured.far_delay, "far_slew_ns": measured.far_slew,
                        "ceff_ff": measured.ceff, "ceff2080_ff": measured.ceff2080},
            "opensta": None if outcome.opensta is None else opensta_json(outcome.opensta),
            "opensta_apart": [apart_note(outcome, item).removeprefix("note: ") for item in apart(outcome)],
            "ok": outcome.ok,
            "checks": [{"figure": check.figure, "error": check.error, "allowed": check.allowed, "unit": check.unit,
                        "ok": check.ok} for check in outcome.checks]}


def opensta_json(found: sta.Figures) -> dict:
    near, resistance, far = found.pi
    return {"near_delay_ns": found.near_delay, "near_slew_ns": found.near_slew, "far_delay_ns": found.far_delay,
            "far_slew_ns": found.far_slew, "ceff_ff": found.ceff, "table_slew_ns": found.table_slew,
            "reduced_pi": {"near_ff": near, "r_kohm": resistance, "far_ff": far}}


def left_out_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """Per left-out arc edge: points past the bound and the worst of them, or the first that the model failed."""
    rows = []
    for key, items in left_out(outcomes).items():
        failed = [item for item in items if item.model.failure]
        judged = [(worst(item.checks), item) for item in items if not item.model.failure]
        if judged:
            check, owner = worst_pair(judged)
            worst_text = [check.figure, error_text(check), f"{check.ratio:.2f}",
                          f"{owner.load.transition:g} ns, {owner.load.pi.text}"]
        else:
            worst_text = ["-", "-", "-", "-"]
        note = f"{len(failed)} without model figures, first at {failed[0].load.transition:g} ns into " \
               f"{failed[0].load.pi.text}: {failed[0].model.failure.split(': ', 1)[-1]}" if failed else "-"
        rows.append([key.removeprefix(PENDING_PREFIX), str(len(items))] + worst_text + [note])
    return rows


LEFT_HEADER = ["arc edge", "points past the bound", "figure", "worst error", "of bound", "point", "model failed"]


def read_text(read: ReadCheck) -> str:
    return (f"OpenSTA read {read.sessions} Verilog netlists and {read.sessions} SPEF files ({read.instances} "
            f"instances, {read.nets} nets) in {read.sessions} sessions with no error or warning and no unannotated "
            f"driver")


def sweep_report(outcomes: list[Outcome], read: ReadCheck | None = None) -> str:
    from .report import columns

    within = sum(1 for outcome in outcomes if outcome.ok)
    failed = sum(1 for outcome in outcomes if outcome.model.failure)
    lines = [f"Ceff sweep: {len(outcomes)} points, {within} within every bound, {failed} without model figures", "",
             "Worst error per class (gate waveform at the iterated Ceff)"]
    lines += columns(CLASS_HEADER, class_rows(outcomes))
    lines += ["", "Worst error per class (gate waveform at C1 + C2)"]
    lines += columns(CLASS_HEADER, class_rows(outcomes, "total"))
    for name in CLASSES:
        members = [outcome for outcome in outcomes if outcome.cls == name]
        if members:
            lines += ["", f"Errors of {name} in % of ngspice ({len(members)} points)"]
            lines += columns(HISTOGRAM_HEADER, histogram(members))
    lines += ["", "Strong shield"] + columns(strong_header(outcomes), strong_rows(outcomes))
    if read is not None:
        lines += ["", "OpenSTA beside the model and its Liberty view, worst error on the points the model solved "
                  "(not gated)"]
        lines += columns(STA_CLASS_HEADER, sta_class_rows(outcomes))
        lines += [unsolved_text(outcomes)]
        lines += ["", "Points where OpenSTA and the Liberty view differ by more than the bound"]
        lines += columns(APART_HEADER, apart_rows(outcomes))
        rows = shield_case_rows(outcomes)
        lines += ["", "Strong shield on inputiso1p_1 A->X at the first transition"]
        lines += columns(SHIELD_CASE_HEADER, rows) if rows else ["  not in this run"]
        lines += ["", read_text(read)]
    rows = left_out_rows(outcomes)
    lines += ["", "Arc edges left out"] + (columns(LEFT_HEADER, rows) if rows else ["  none"])
    return "\n".join(lines)


def opensta_rst(outcomes: list[Outcome], read: ReadCheck, table, made: str) -> list[str]:
    """The OpenSTA section: worst errors beside the model and its Liberty view, where OpenSTA and the view part,
    and the fault case."""
    solved = sum(1 for outcome in outcomes if not outcome.model.failure)
    lines = ["4 OpenSTA", "---------", "",
             "Every point is also timed in OpenSTA, which reads the corner library, a Verilog netlist with one "
             "instance per point and its side inputs tied, and a SPEF with the pi of each point (C1 on the driver "
             "pin, R to one internal node, C2 there, and the output port on that node with no load). Its default "
             "calculator reduces the net to a pi, finds its own Ceff and reads the same written tables. "
             f"{read_text(read)}, which is the read check of the OpenSTA column. OpenSTA's figures are a "
             "comparison and are not gated.", "",
             f"The table below gives, per class and figure, the worst error of the model, its Liberty view and "
             f"OpenSTA against the direct run on the {solved} points that the model solved, made by {made}. "
             "The Liberty view has near figures only.", ""]
    lines += table(STA_CLASS_HEADER, sta_class_rows(outcomes))
    lines += [unsolved_text(outcomes), "",
              "Both OpenSTA and the Liberty view read the written delay table at the input transition, so their "
              "delays differ only by the capacitance at which each reads it. OpenSTA takes its Ceff from its own "
              "driver, a ramp behind a resistance taken from the tables, on its reduced pi, and the view from the "
              "current-source model. OpenSTA's near slew is that of its own driver waveform, the view's the "
              "written transition at Ceff2080. The table below counts the points where the two differ by more "
              "than the bound of the direct figure and says which one lies nearer ngspice. At each such point "
              "the single-point command and the sweep's JSON name both capacitances and the one at which the "
              "table gives ngspice's delay.", ""]
    lines += table(APART_HEADER, apart_rows(outcomes))
    rows = shield_case_rows(outcomes)
    if rows:
        lines += [f"The table below gives the strong shield ({STRONG_SHIELD.text}) on inputiso1p_1 A->X at the "
                  "first input transition, the case of the Ceff fault, under all four, in ps and fF, from the same "
                  "run.", ""]
        lines += table(SHIELD_CASE_HEADER, rows)
    return lines


def rst(outcomes: list[Outcome], corner_name: str, command: str, read: ReadCheck | None = None,
        left_out: list[str] = ()) -> str:
    from .report import list_table, literal

    def table(header: list[str], rows: list[list[str]]) -> list[str]:
        return list_table(header, [[literal(text) for text in row] for row in rows])

    corner = kit.corner(corner_name)
    made = f"``{command}`` on the sources of commit {drive.source_commit()}"
    within = sum(1 for outcome in outcomes if outcome.ok)
    failed = sum(1 for outcome in outcomes if outcome.model.failure)
    arcs = len({pending_key(outcome.spec) for outcome in outcomes})
    totals = ", ".join(f"{total:g}" for total in SWEEP_TOTALS)
    shares = " and ".join(f"{share * 100:g} %" for share in SWEEP_SHARES)
    wires = ", ".join(f"{wire:g}" for wire in SWEEP_WIRES)
    bounds = {outcome.cls: outcome.bound for outcome in outcomes}
    wider = [f"{name} takes {bound.pct:g} % or {bound.ps:g} ps ({bound.reason})"
             for name, bound in bounds.items() if (bound.pct, bound.ps) != (BOUND_PCT, BOUND_PS)]
    lines = [f".. Generated by {command}; do not edit.", "",
             "Effective capacitance", "=====================", "",
             "Each arc edge drives a pi load (C1 at the pin, R, C2 at the far end) through a current-source model "
             "of its output stage, the channel-connected component that drives the output pin. The model holds "
             f"the stage's current over a {GRID_POINTS} by {GRID_POINTS} grid of gate and output voltage from 0 "
             f"to the supply, its output and gate-to-output capacitance over a {BIAS_POINTS} by {BIAS_POINTS} "
             f"bias grid, both grids continued in the same steps to {PAST_RAIL * 100:g} % of the supply past each "
             "rail, and, where the stage's gate is an internal net, that net's waveform rebuilt from its "
             f"crossings at every {GATE_STEP * 100:g} % of its swing and its Miller kick, measured under the "
             "written table's loads. The two node equations of the pi are integrated with scipy (LSODA, rtol "
             f"1e{round(math.log10(RTOL))}). Ceff is the lumped capacitance that takes the pi's charge up to the "
             "delay threshold, found by iteration with the gate waveform taken at Ceff, and Ceff2080 matches the "
             "charge over the slew window. The Liberty view is the written table's delay at Ceff and its "
             "transition at Ceff2080. A point where the model leaves its grids or finds no Ceff gives no model "
             "figures and counts as a miss.",
             "",
             f"Every point is set beside a direct ngspice run of the cell's own netlist at {corner.name}, with the "
             "table's side state, the input ramp and the pi load, from which the same charge match gives the "
             f"direct Ceff. Each delay and slew of the model must lie within {BOUND_PCT:g} % or {BOUND_PS:g} ps "
             f"of the direct run, the larger, Ceff within {CEFF_BOUND_PCT:g} % or {CEFF_BOUND_FF:g} fF, and the "
             f"Liberty view's delay within {BOUND_PCT:g} % or {BOUND_PS:g} ps. The Liberty view's slew is "
             "reported and not gated. "
             + (" ".join(wider) + "." if wider else "No class takes a wider bound."), "",
             f"The sweep runs C_total {totals} fF with C1 {shares} of it and R {wires} kohm, and the strong "
             f"shield ({STRONG_SHIELD.text}), on every arc edge at the first and the middle input transition of "
             f"the kit's index: {len(outcomes)} points on {arcs} arc edges, of which {within} lie within every "
             f"bound and {failed} have no model figures. The kit is {kit.revision()} and the simulator {kit.ngspice_version().split(' :')[0]}."
             + (f" The latch {', '.join(left_out)} is left out, since the latch enable-to-output class is not "
                f"built yet (``fanload-plan:ceff-latch`` in ``signoff/pending``)." if left_out else ""), "",
             "1 Worst error per class", "------------------------", "",
             f"The table below gives, per class and figure, the points within the bound and the worst error "
             f"with its share of the bound, made by {made}.", ""]
    lines += table(CLASS_HEADER, class_rows(outcomes))
    lines += ["The sweep also takes every gate waveform at C1 + C2 instead of at the iterated Ceff. The table "
              "below gives the same figures under that rule, from the same run.", ""]
    lines += table(CLASS_HEADER, class_rows(outcomes, "total"))
    lines += ["2 Error histograms", "------------------", ""]
    for number, name in enumerate(CLASSES, start=1):
        members = [outcome for outcome in outcomes if outcome.cls == name]
        if not members:
            continue
        title = f"2.{number} {name}"
        lines += [title, "~" * len(title), "",
                  f"The table below counts the {len(members)} points of {name} by error in % of the direct "
                  f"figure, model and Liberty view, from the same run.", ""]
        lines += table(HISTOGRAM_HEADER, histogram(members))
    lines += ["3 Strong shield", "---------------", "",
              f"The strong shield ({STRONG_SHIELD.text}) puts most of the load behind the wire. The table below "
              "gives its near delay and Ceff under the model, the Liberty view, the written table at the whole "
              f"capacitance C1 + C2{'' if read is None else ', OpenSTA'} and ngspice, from the same run.", ""]
    lines += table(strong_header(outcomes), strong_rows(outcomes))
    if read is not None:
        lines += opensta_rst(outcomes, read, table, made)
    number = 4 if read is None else 5
    lines += [f"{number} Arc edges left out", "--------------------", ""]
    rows = left_out_rows(outcomes)
    if rows:
        lines += ["The arc edges below have a point past its bound or where the model gave no figures. They are "
                  "left out of the Ceff results and stand in ``signoff/pending`` with their measured error.", ""]
        lines += table(LEFT_HEADER, rows)
    else:
        lines += ["Every arc edge lies within its bound at every point.", ""]
    return "\n".join(lines).rstrip() + "\n"
