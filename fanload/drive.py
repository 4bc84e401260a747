# ------------------------------------------------------------------------
# drive.py  On-resistance, load fit and width contrast per arc edge
# ------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from scipy import stats

from . import characterize as ch
from . import deck, kit, netlist, ngspice
from .model import Cell, FanloadError

# ------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------

LOADS          = (0.0, 5.0, 10.0, 20.0, 40.0)   # fF, load sweep of the fit
CONTRAST_LOADS = (0.0, 40.0)                    # fF, width contrast
FIT_EDGE       = 1e-12      # s, full-swing input edge of the sweep
SLOW_EDGE      = 100e-12    # s, full-swing input edge of the study's slow point
SLOW_LOAD      = 10.0       # fF, load of the study's slow point
NO_CURRENT     = 1e-9       # A, an end vector drawing less conducts nothing
HAND_FACTOR    = 0.69       # delay of a step into R*C, over R*C (ln 2 as the study rounds it)
GATE_BAND      = 0.01       # share of the supply within which an output-stage gate counts as at its rail

STUDY_CELL  = "study_inverter"
STUDY_FILE  = kit.ROOT / "cells" / "study_inverter.spice"
STUDY_PORTS = ["vdd", "vao", "ra"]
STUDY_TITLE = "Digital circuit practice: from the inverter to the ring oscillator"
STUDY_CORNER = kit.Corner("study_027C_1v80", "tt", 1.8, 27.0, library="ngspice")

# Figures of the study, sections 1 to 3, by output edge; a comparison, never a pass mark
STUDY_FIGURES = {
    "fall": {"r_on": 3.03, "delays": (4.3, 19.7, 33.9, 62.4, 119.2), "slope": 2.86, "intercept": 5.0,
             "slow": 55.7, "contrast": {0.0: (4.28, 4.28), 40.0: (119.2, 62.4)}},
    "rise": {"r_on": 5.76, "delays": (5.0, 33.5, 58.8, 109.1, 209.6), "slope": 5.08, "intercept": 7.0,
             "slow": 81.1, "contrast": {0.0: (4.97, 4.97), 40.0: (209.6, 109.1)}},
}


# ------------------------------------------------------------------------
# Cells as drive runs them
# ------------------------------------------------------------------------

@dataclass
class Target:
    """One cell on one model set: its subcircuit, supplies, arc edges and output stages."""
    name:    str
    ports:   list[str]
    text:    str                       # .subckt to .ends
    rails:   dict[str, float]          # supply port -> V
    inputs:  list[str]
    edges:   list[ch.ArcEdge]
    stages:  dict[str, list[str]]      # output -> instances of the stage that drives it
    gates:   dict[str, list[str]]      # output -> gate nets of that stage
    corner:  kit.Corner
    conds:   ch.Conditions
    models:  str = ""                  # model set, as the report names it
    slow_point: bool = False           # also run the study's slow-edge point
    path:    str = ""
    devices: list = field(default_factory=list)     # transistors, for the model check of the deck header

    @property
    def outputs(self) -> list[str]:
        return sorted({edge.pin for edge in self.edges})

    def cell(self, text: str | None = None) -> Cell:
        return Cell(self.name, self.ports, self.devices, text or self.text, self.path)


def end_vector(target: Target, edge: ch.ArcEdge) -> dict[str, int]:
    """Every input at the rail it holds after the edge."""
    vector = dict(edge.side)
    vector[edge.input] = 1 if edge.in_edge == "rise" else 0
    missing = [name for name in target.inputs if name not in vector]
    if missing:
        raise FanloadError(f"{target.name} {edge.label}: the end vector sets no level on {', '.join(missing)}")
    return {name: vector[name] for name in target.inputs}


def kit_target(name: str, corner_name: str, netlist_path=None) -> Target:
    """A library cell with the arcs, side states and output stages that discovery finds."""
    from . import discover, liberty, library, switch

    corner = kit.corner(corner_name)
    conds = ch.conditions(liberty.header(corner_name), corner.vdd)
    voltages = set(liberty.voltage_map(corner_name))
    cell = netlist.read_cell(name, netlist_path)
    on_current = switch.cell_on_current(corner, [cell])
    view = discover.discover(cell, voltages, on_current)
    library.refuse(view)
    if view.is_sequential:
        raise FanloadError(f"{cell.name} is a latch; drive and Ceff take the arcs of combinational cells only")
    if len(view.outputs) != 1:
        raise FanloadError(f"{cell.name} has outputs {', '.join(view.outputs)}; drive holds one output per cell")
    stages = output_stages(cell, voltages, on_current, view.outputs)
    edges = [edge for arc in view.arcs for out_edge in ("rise", "fall") for edge in ch.arc_edges(arc, out_edge)]
    return Target(cell.name, cell.ports, cell.text, view.rail_voltages(corner.vdd), list(view.inputs), edges,
                  {output: [device.name for device in devices] for output, devices in stages.items()},
                  {output: gate_nets(devices, view.rail_voltages(corner.vdd)) for output, devices in stages.items()},
                  corner, conds, models=f"combined {corner.models}", path=cell.path, devices=cell.devices)


def output_stages(cell: Cell, voltages: set[str], on_current: dict[str, float], outputs: list[str]) -> dict:
    """Devices of the channel-connected component that drives each output."""
    from . import switch

    model = switch.SwitchModel(cell, voltages, on_current)
    return {output: model.components[model.driver[output]].devices for output in outputs}


def gate_nets(devices, rails: dict[str, float]) -> list[str]:
    return sorted({device.gate for device in devices} - set(rails))


def study_targets(corner_name: str, path=STUDY_FILE) -> list[Target]:
    """The study's inverter on the study's models at 27 C, and on the combined models at the corner."""
    from . import liberty

    cell = netlist.read_cell(STUDY_CELL, path)
    if cell.ports != STUDY_PORTS:
        raise FanloadError(f"{cell.path}: {STUDY_CELL} has ports {' '.join(cell.ports)}, "
                           f"expected {' '.join(STUDY_PORTS)}")
    corner = kit.corner(corner_name)
    conds = ch.conditions(liberty.header(corner_name), corner.vdd)
    study = STUDY_CORNER
    edges = [ch.ArcEdge("vao->ra", "ra", "vao", out_edge, ch.opposite(out_edge), ()) for out_edge in ("fall", "rise")]
    stages = {"ra": [device.name for device in cell.devices]}
    gates = {"ra": gate_nets(cell.devices, {"vdd": 0.0})}
    targets = []
    for models, where in ((study, "ngspice tt, 27 C"), (corner, f"combined {corner.models}, {corner.temp:g} C")):
        targets.append(Target(cell.name, cell.ports, cell.text, {"vdd": models.vdd}, ["vao"], edges, stages,
                              gates, models, replace(conds, vdd=models.vdd), models=where, slow_point=True,
                              path=cell.path, devices=cell.devices))
    return targets


def read_subckt(path, name: str) -> tuple[list[str], str]:
    """Ports and text of any subcircuit, devices of every kind kept as written."""
    path = Path(path)
    if not path.is_file():
        raise FanloadError(f"netlist file not found: {path}")
    _, block = netlist.find_block(path.read_text().splitlines(keepends=True), [name], path)
    return block[0].split()[2:], "".join(block)


# ------------------------------------------------------------------------
# Width contrast netlist
# ------------------------------------------------------------------------

def logical_lines(text: str) -> list[str]:
    """Lines of SPICE text with every continuation joined to the line it continues."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def doubled(text: str, names: list[str]) -> str:
    """Subcircuit text with every named instance placed twice, in parallel."""
    lines = logical_lines(text)
    wanted = {name.lower() for name in names}
    seen, out = set(), []
    for line in lines:
        out.append(line)
        words = line.split()
        if words and words[0].lower() in wanted:
            seen.add(words[0].lower())
            out.append(re.sub(r"^(\s*)(\S+)", lambda m: f"{m.group(1)}{m.group(2)}_par", line, count=1))
    missing = sorted(wanted - seen)
    if missing:
        raise FanloadError(f"instances {', '.join(missing)} not found in the subcircuit to double")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

def rail_sources(target: Target) -> list[str]:
    return [f"V{name:<8} {name:<8} 0 {voltage:g}" for name, voltage in target.rails.items()]


def side_sources(target: Target, edge: ch.ArcEdge) -> list[str]:
    """Supplies and the static inputs of an arc edge's side state."""
    vdd = target.conds.vdd
    return rail_sources(target) + [f"V{name:<8} {name:<8} 0 {vdd if value else 0.0:g}" for name, value in edge.side]


def probe(target: Target, net: str) -> str:
    """Voltage expression of a net of the cell, a port or a node inside the instance."""
    return f"v({net})" if net in target.ports else f"v(xdut.{net})"


def ron_run(target: Target) -> ngspice.Run:
    """One DC deck: each arc edge's end vector with the outputs held at half the supply."""
    vdd = target.conds.vdd
    template = deck.template("drive_ron_vector.sp")
    blocks, expects = [], []
    for i, edge in enumerate(target.edges):
        vector = end_vector(target, edge)
        alters = "\n".join(f"alterparam v_{name}={vdd if value else 0.0:g}" for name, value in vector.items())
        gates = []
        for k, net in enumerate(target.gates.get(edge.pin, [])):
            gates += [f"let gate_{i}_{k} = {probe(target, net)}", f'echo "gate_{i}_{k} = $&gate_{i}_{k}"']
            expects.append(f"gate_{i}_{k}")
        blocks.append(template.substitute(i=i, label=f"{edge.label} {edge.out_edge}", alters=alters,
                                          hold=f"Vhold_{edge.pin}", gates="\n".join(gates)))
        expects.append(f"iout_{i}")
    sources = rail_sources(target) + [f"V{name:<8} {name:<8} 0 'v_{name}'" for name in target.inputs]
    sources.append(".param " + " ".join(f"v_{name}=0" for name in target.inputs))
    holds = [f"Vhold_{name} {name} 0 {vdd / 2:g}" for name in target.outputs]
    text = deck.render("drive_ron.sp", target.corner, target.cell(), {
        "cellname": target.name, "sources": "\n".join(sources), "holds": "\n".join(holds),
        "ports": " ".join(target.ports), "points": "\n".join(blocks)})
    name = f"{target.corner.name}/{target.name}/drive_ron"
    return ngspice.Run(name=name, deck=text, expects=expects)


def off_rail(target: Target, edge: ch.ArcEdge, results: dict, i: int) -> None:
    """Fails where a gate of the output stage is not at a rail, so the stage is not at full drive."""
    vdd = target.conds.vdd
    for k, net in enumerate(target.gates.get(edge.pin, [])):
        voltage = results[f"gate_{i}_{k}"]
        if min(abs(voltage), abs(voltage - vdd)) > GATE_BAND * vdd:
            vector = " ".join(f"{name}={value}" for name, value in end_vector(target, edge).items())
            raise FanloadError(f"{target.name} arc {edge.input}->{edge.pin} {edge.out_edge} at {vector} "
                               f"({target.models}): output-stage gate {net} sits at {voltage:.4g} V, more than "
                               f"{GATE_BAND * 100:g} % of the supply from a rail")


def on_resistance(target: Target, edge: ch.ArcEdge, current: float) -> float:
    """VDD/2 over the output current, kOhm; the current must flow the way the edge drives."""
    vector = " ".join(f"{name}={value}" for name, value in end_vector(target, edge).items())
    where = f"{target.name} arc {edge.input}->{edge.pin} {edge.out_edge} at {vector} ({target.models})"
    if not math.isfinite(current) or abs(current) < NO_CURRENT:
        raise FanloadError(f"{where}: the output draws {current:.3g} A at half the supply, below "
                           f"{NO_CURRENT:g} A, so nothing conducts")
    # Current into the holding source is positive where the cell pulls the output up.
    if (current > 0) != (edge.out_edge == "rise"):
        raise FanloadError(f"{where}: the output current {current:.3g} A drives the output the wrong way")
    return target.conds.vdd / 2 / abs(current) / 1e3


@dataclass(frozen=True)
class Sweep:
    """One deck's points: full-swing ramp (s) and load (fF) each."""
    points: tuple[tuple[float, float], ...]
    width:  int = 1             # 2: output stage doubled


def load_run(target: Target, edge: ch.ArcEdge, sweep: Sweep, r_on: float, stretch: int = 0) -> ngspice.Run:
    timed = [(load * 1e-15, point_timing(target.conds, ramp, load, r_on, stretch)) for ramp, load in sweep.points]
    text = target.text if sweep.width == 1 else doubled(target.text, target.stages[edge.pin])
    name = f"{target.corner.name}/{target.name}/drive_{edge.input}_{edge.pin}_{edge.out_edge}_x{sweep.width}"
    return ch.arc_deck(target.corner, target.cell(text), target.conds, edge, "\n".join(side_sources(target, edge)),
                       timed, [], name)


def point_timing(conds: ch.Conditions, ramp: float, load: float, r_on: float, stretch: int) -> dict:
    """Stop time and steps of one point, from its full-swing ramp (s), load (fF) and R_on (kOhm)."""
    transition = ramp * 1e9 * (conds.slew_high - conds.slew_low) / conds.derate
    return ch.point_timing(conds, ch.Point(transition, load * 1e-3), r_on * 1e3, stretch)


# ------------------------------------------------------------------------
# Load fit
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    slope:          float       # ps/fF
    intercept:      float       # ps
    r_squared:      float
    residual:       float       # ps, largest in magnitude, signed
    residual_load:  float       # fF, where it lies


def fit_line(delays: dict[float, float | None], loads=LOADS) -> Fit:
    """Least-squares line of delay (ps) against load (fF) over exactly the sweep's loads."""
    missing = [load for load in loads if delays.get(load) is None]
    if missing:
        raise FanloadError(f"load fit lacks a delay at {', '.join(f'{load:g}' for load in missing)} fF")
    extra = sorted(set(delays) - set(loads))
    if extra:
        raise FanloadError(f"load fit has loads outside the sweep: {', '.join(f'{load:g}' for load in extra)} fF")
    values = [float(delays[load]) for load in loads]
    if not all(math.isfinite(value) for value in values):
        raise FanloadError(f"load fit has a delay that is not finite: {values}")
    line = stats.linregress(list(loads), values)
    residuals = [value - (line.slope * load + line.intercept) for load, value in zip(loads, values)]
    residual, load = largest_residual(list(loads), residuals)
    return Fit(float(line.slope), float(line.intercept), float(line.rvalue ** 2), residual, load)


def largest_residual(loads: list[float], residuals: list[float]) -> tuple[float, float]:
    """Residual of largest magnitude, signed, and its load; the smaller load where two tie."""
    worst = max(range(len(loads)), key=lambda k: abs(residuals[k]))
    return residuals[worst], loads[worst]


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

@dataclass
class EdgeDrive:
    target:   Target
    edge:     ch.ArcEdge
    current:  float                        # A into the holding source
    r_on:     float                        # kOhm
    delays:   dict[float, float]           # fF -> ps, sweep edge
    doubled:  dict[float, float]           # fF -> ps, output stage doubled
    fit:      Fit
    slow:     float | None = None          # ps, study's slow-edge point

    @property
    def hand(self) -> float:
        """Hand estimate of the slope, ps/fF."""
        return HAND_FACTOR * self.r_on

    @property
    def ratio(self) -> float:
        return self.fit.slope / self.hand

    def contrast(self, load: float) -> float | None:
        """Delay doubled over delay as drawn; None where the drawn delay is zero (an ideal driver at no load)."""
        return self.doubled[load] / self.delays[load] if self.delays[load] else None

    def to_json(self) -> dict:
        edge = self.edge
        found = {
            "cell": self.target.name, "models": self.target.models, "corner": self.target.corner.name,
            "arc": f"{edge.input}->{edge.pin}", "output_edge": edge.out_edge, "input_edge": edge.in_edge,
            "side": dict(edge.side), "end_vector": end_vector(self.target, edge),
            "current_a": self.current, "r_on_kohm": self.r_on,
            "delay_ps": {f"{load:g}": value for load, value in self.delays.items()},
            "slope_ps_per_ff": self.fit.slope, "intercept_ps": self.fit.intercept,
            "r_squared": self.fit.r_squared, "largest_residual_ps": self.fit.residual,
            "largest_residual_load_ff": self.fit.residual_load,
            "hand_slope_ps_per_ff": self.hand, "slope_over_hand": self.ratio,
            "width_contrast": {f"{load:g}": {"x1_ps": self.delays[load], "x2_ps": self.doubled[load],
                                             "x2_over_x1": self.contrast(load)} for load in CONTRAST_LOADS},
        }
        if self.slow is not None:
            found["slow_edge_ps"] = {"edge_ps": SLOW_EDGE * 1e12, "load_ff": SLOW_LOAD, "delay_ps": self.slow}
        if self.target.slow_point:
            study = STUDY_FIGURES[edge.out_edge]
            found["study"] = {"title": STUDY_TITLE, "sections": "1 to 3", "r_on_kohm": study["r_on"],
                              "delay_ps": dict(zip((f"{load:g}" for load in LOADS), study["delays"])),
                              "slope_ps_per_ff": study["slope"], "intercept_ps": study["intercept"],
                              "slow_edge_ps": study["slow"],
                              "width_contrast": {f"{load:g}": {"x1_ps": x1, "x2_ps": x2}
                                                 for load, (x1, x2) in study["contrast"].items()}}
        return found


def sweeps(target: Target) -> tuple[Sweep, Sweep]:
    single = [(FIT_EDGE, load) for load in LOADS]
    if target.slow_point:
        single.append((SLOW_EDGE, SLOW_LOAD))
    return Sweep(tuple(single)), Sweep(tuple((FIT_EDGE, load) for load in CONTRAST_LOADS), width=2)


def transients(requests: list[tuple[Target, ch.ArcEdge, Sweep, float]], jobs: int | None) -> list[list[float]]:
    """Delay in ps of every point of every request, with longer runs where the edge was not reached."""
    found: list[list[float | None]] = [[None] * len(sweep.points) for _, _, sweep, _ in requests]
    todo = list(range(len(requests)))
    for stretch in range(ch.RERUNS + 1):
        runs = [load_run(*requests[k], stretch=stretch) for k in todo]
        again = []
        for k, run, results in zip(todo, runs, ngspice.run(runs, jobs=jobs, phase="drive transients")):
            target, edge, sweep, _ = requests[k]
            for i, (ramp, load) in enumerate(sweep.points):
                delay = results[f"delay_{i}"]
                if delay is not None:
                    found[k][i] = delay * 1e12
                    continue
                still = ch.PointResult(None, None, None, results[f"vbegin_{i}"], results[f"vend_{i}"])
                if still.still(target.conds.vdd):
                    raise FanloadError(f"{target.name} {edge.label} ({target.models}): the output never moved "
                                       f"at {load:g} fF; see the deck {run.name}")
                if stretch == ch.RERUNS:
                    raise FanloadError(f"{target.name} {edge.label} ({target.models}): output edge not reached at "
                                       f"{load:g} fF after {ch.RERUNS} longer runs; see the deck {run.name}")
                if k not in again:
                    again.append(k)
        todo = again
        if not todo:
            break
    return found  # type: ignore[return-value]


def drive(targets: list[Target], jobs: int | None = None) -> list[EdgeDrive]:
    """On-resistance, load fit and width contrast of every arc edge of every target."""
    currents = ngspice.run([ron_run(target) for target in targets], jobs=jobs, phase="drive on-resistance")
    requests, owners = [], []
    for target, results in zip(targets, currents):
        for i, edge in enumerate(target.edges):
            current = results[f"iout_{i}"]
            off_rail(target, edge, results, i)
            r_on = on_resistance(target, edge, current)
            single, double = sweeps(target)
            owners.append((target, edge, current, r_on, len(requests)))
            requests += [(target, edge, single, r_on), (target, edge, double, r_on)]

    delays = transients(requests, jobs)
    found = []
    for target, edge, current, r_on, k in owners:
        single, double = requests[k][2], requests[k + 1][2]
        sweep = {load: delays[k][i] for i, (ramp, load) in enumerate(single.points) if ramp == FIT_EDGE}
        slow = [delays[k][i] for i, (ramp, _) in enumerate(single.points) if ramp == SLOW_EDGE]
        found.append(EdgeDrive(target, edge, current, r_on, sweep,
                               {load: delays[k + 1][i] for i, (_, load) in enumerate(double.points)},
                               fit_line(sweep), slow[0] if slow else None))
    return found


# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

def side_text(edge: ch.ArcEdge) -> str:
    return " ".join(f"{name}={value}" for name, value in edge.side) or "-"


FIT_HEADER = ["cell", "arc", "edge", "side", "models", "R_on kohm", "slope ps/fF", "intercept ps", "r2",
              "largest residual ps", "0.69 R_on ps/fF", "slope / 0.69 R_on"]
CONTRAST_HEADER = ["cell", "arc", "edge", "side", "models", "0 fF x1 ps", "0 fF x2 ps", "x2 / x1",
                   "40 fF x1 ps", "40 fF x2 ps", "x2 / x1"]


def fit_row(item: EdgeDrive) -> list[str]:
    fit = item.fit
    return [kit.short_name(item.target.name), f"{item.edge.input}->{item.edge.pin}", item.edge.out_edge,
            side_text(item.edge), item.target.models, f"{item.r_on:.3f}", f"{fit.slope:.3f}", f"{fit.intercept:.2f}",
            f"{fit.r_squared:.5f}", f"{fit.residual:+.2f} at {fit.residual_load:g} fF", f"{item.hand:.3f}",
            f"{item.ratio:.2f}"]


def contrast_row(item: EdgeDrive) -> list[str]:
    row = [kit.short_name(item.target.name), f"{item.edge.input}->{item.edge.pin}", item.edge.out_edge,
           side_text(item.edge), item.target.models]
    for load in CONTRAST_LOADS:
        ratio = item.contrast(load)
        row += [f"{item.delays[load]:.2f}", f"{item.doubled[load]:.2f}", "-" if ratio is None else f"{ratio:.3f}"]
    return row


def study_rows(items: list[EdgeDrive]) -> list[list[str]]:
    """Figure, then this run and the study's figure for the fall and rise output edges."""
    by_edge = {item.edge.out_edge: item for item in items}
    if set(by_edge) != {"fall", "rise"}:
        raise FanloadError("the study inverter needs a fall and a rise edge")
    rows = []

    def add(label: str, ours, theirs, digits: int) -> None:
        row = [label]
        for edge in ("fall", "rise"):
            row += [f"{ours(by_edge[edge]):.{digits}f}", f"{theirs(STUDY_FIGURES[edge]):.{digits}f}"]
        rows.append(row)

    add("R_on kohm", lambda e: e.r_on, lambda s: s["r_on"], 2)
    for k, load in enumerate(LOADS):
        add(f"delay {load:g} fF, 1 ps edge, ps", lambda e, load=load: e.delays[load],
            lambda s, k=k: s["delays"][k], 1)
    add("slope ps/fF", lambda e: e.fit.slope, lambda s: s["slope"], 2)
    add("intercept ps", lambda e: e.fit.intercept, lambda s: s["intercept"], 1)
    add(f"delay {SLOW_LOAD:g} fF, {SLOW_EDGE * 1e12:g} ps edge, ps", lambda e: e.slow, lambda s: s["slow"], 1)
    for load in CONTRAST_LOADS:
        add(f"{load:g} fF x1 ps", lambda e, load=load: e.delays[load],
            lambda s, load=load: s["contrast"][load][0], 2)
        add(f"{load:g} fF x2 ps", lambda e, load=load: e.doubled[load],
            lambda s, load=load: s["contrast"][load][1], 2)
    return rows


STUDY_HEADER = ["figure", "fall", "fall, study", "rise", "rise, study"]
CLASS_HEADER = ["arc class", "arc edges", "least", "median", "greatest"]


def class_rows(items: list[EdgeDrive]) -> list[list[str]]:
    """Slope over the hand estimate by arc class: least, median and greatest."""
    rows = []
    for out_edge in ("rise", "fall"):
        ratios = sorted(item.ratio for item in items if item.edge.out_edge == out_edge)
        if ratios:
            middle = len(ratios) // 2
            median = ratios[middle] if len(ratios) % 2 else (ratios[middle - 1] + ratios[middle]) / 2
            rows.append([f"combinational {out_edge}", str(len(ratios)), f"{ratios[0]:.2f}", f"{median:.2f}",
                         f"{ratios[-1]:.2f}"])
    return rows


def study_groups(found: list[EdgeDrive]) -> list[tuple[str, list[EdgeDrive]]]:
    groups: dict[str, list[EdgeDrive]] = {}
    for item in found:
        if item.target.slow_point:
            groups.setdefault(item.target.models, []).append(item)
    return list(groups.items())


def text_report(found: list[EdgeDrive]) -> str:
    from .report import columns

    cells = [item for item in found if not item.target.slow_point]
    lines = []
    if cells:
        lines += ["Load fit (1 ps full-swing input edge, loads " + ", ".join(f"{load:g}" for load in LOADS) + " fF)"]
        lines += columns(FIT_HEADER, [fit_row(item) for item in cells])
        lines += ["", "Slope over 0.69 R_on by arc class"]
        lines += columns(CLASS_HEADER, class_rows(cells))
        lines += ["", "Width contrast (output stage doubled, 1 ps edge)"]
        lines += columns(CONTRAST_HEADER, [contrast_row(item) for item in cells])
    for models, items in study_groups(found):
        if lines:
            lines.append("")
        lines += [f"Study inverter on {models}, beside \"{STUDY_TITLE}\", sections 1 to 3"]
        lines += columns(STUDY_HEADER, study_rows(items))
        lines += columns(FIT_HEADER[2:3] + FIT_HEADER[5:], [fit_row(item)[2:3] + fit_row(item)[5:] for item in items])
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Datasheet section
# ------------------------------------------------------------------------

def source_commit() -> str:
    """Commit of the sources that a generated document was made from."""
    import subprocess

    paths = ["fanload", "cells", "fanload.toml"]
    try:
        head = subprocess.run(["git", "log", "-1", "--format=%H", "--", *paths], cwd=kit.ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=kit.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise FanloadError(f"cannot name the commit of the sources: {error}") from None
    if not head:
        raise FanloadError("cannot name the commit of the sources: no commit touches them")
    return head[:12] + (" with uncommitted changes" if changed else "")


def rst(found: list[EdgeDrive], corner_name: str, command: str, left_out: list[str] = ()) -> str:
    from .report import list_table, literal

    def table(header: list[str], rows: list[list[str]]) -> list[str]:
        return list_table(header, [[literal(text) for text in row] for row in rows])

    corner = kit.corner(corner_name)
    made = f"``{command}`` on the sources of commit {source_commit()}"
    loads = ", ".join(f"{load:g}" for load in LOADS[:-1]) + f" and {LOADS[-1]:g}"
    lines = [f".. Generated by {command}; do not edit.", "",
             "Drive", "=====", "",
             "Each arc edge is characterised as the driver of a lumped load. The on-resistance is half the "
             "supply over the current into a source that holds the output at half the supply, with every input "
             "at the level it takes after the edge, so the whole pull network is at full gate drive. Every gate of "
             f"the output stage must then lie within {GATE_BAND * 100:g} % of the supply of a rail. The arc is "
             f"then run with a {FIT_EDGE * 1e12:g} ps full-swing input edge into {loads} fF, under the "
             "sensitising side states that the written tables use, and a least-squares line of delay against "
             f"load gives slope, intercept, r2 and the largest residual. The hand estimate of the slope is "
             f"{HAND_FACTOR} R_on per fF. The width contrast places every device of the output stage, the "
             "channel-connected component that drives the output pin, twice in parallel and runs "
             f"{' and '.join(f'{load:g}' for load in CONTRAST_LOADS)} fF.",
             "",
             f"Delay is measured from the input at {corner.name}'s input threshold to the output at its output "
             f"threshold, both {threshold_text(found)} of the supply. The kit is {kit.revision()} and the simulator "
             f"{kit.ngspice_version().split(' :')[0]}. The figures are reported and not gated.",
             ""]
    if left_out:
        lines += [f"The latch {', '.join(left_out)} is left out, since drive does not take a latch's arcs yet "
                  f"(``fanload-plan:drive-latch`` in ``signoff/pending``).", ""]
    cells = [item for item in found if not item.target.slow_point]
    if cells:
        lines += ["1 On-resistance and load fit", "----------------------------", "",
                  f"The table below gives the figures of every arc edge at {corner.name}, made by {made}.", ""]
        lines += table(FIT_HEADER, [fit_row(item) for item in cells])
        lines += ["The slope over the hand estimate is summarised by arc class below, from the same run.", ""]
        lines += table(CLASS_HEADER, class_rows(cells))
        lines += ["2 Width contrast", "----------------", "",
                  "The table below gives the delay with the output stage as drawn (x1) and doubled (x2), made by "
                  f"{made}.", ""]
        lines += table(CONTRAST_HEADER, [contrast_row(item) for item in cells])
    groups = study_groups(found)
    if groups:
        lines += ["3 Reference inverter study", "--------------------------", "",
                  f"The study's inverter (nfet_01v8 0.65/0.15 um, pfet_01v8 1.0/0.15 um) is run as above on two "
                  f"model sets, the kit's ngspice models at 27 C, the study's conditions, and the combined models "
                  f"of the corner. Each run is set beside the figures of \"{STUDY_TITLE}\", sections 1 to 3, as a "
                  f"comparison and never as a pass mark. The study's slow point is {SLOW_LOAD:g} fF with a "
                  f"{SLOW_EDGE * 1e12:g} ps full-swing input edge.", ""]
        for number, (models, items) in enumerate(groups, start=1):
            title = f"3.{number} {models}"
            lines += [title, "~" * len(title), "",
                      f"The table below sets the run on {models} beside the study, made by {made}.", ""]
            lines += table(STUDY_HEADER, study_rows(items))
            lines += ["The fit of the same run is given below.", ""]
            lines += table(FIT_HEADER[2:3] + FIT_HEADER[5:], [fit_row(item)[2:3] + fit_row(item)[5:]
                                                                    for item in items])
    return "\n".join(lines).rstrip() + "\n"


def threshold_text(found: list[EdgeDrive]) -> str:
    shares = {(item.target.conds.input_mid, item.target.conds.output_mid) for item in found}
    if len(shares) != 1 or len(next(iter(shares))) != 2 or len(set(next(iter(shares)))) != 1:
        raise FanloadError("drive runs with differing delay thresholds cannot share one document")
    return f"{next(iter(shares))[0] * 100:g} %"
