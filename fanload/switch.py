# ------------------------------------------------------------------------
# switch.py  Switch-level model and ternary evaluator
# ------------------------------------------------------------------------

from __future__ import annotations

import functools
import re
from collections.abc import Iterable
from dataclasses import dataclass, field

import networkx as nx
import numpy as np

from . import deck, kit, ngspice
from .model import Cell, Device, FanloadError, vector_key
from .models import DEVICES

PG_TYPES = {
    "VPWR":     "primary_power",
    "VPWRIN":   "primary_power",
    "LOWLVPWR": "primary_power",
    "KAPWR":    "backup_power",
    "VGND":     "primary_ground",
    "VSS":      "primary_ground",
    "VPB":      "nwell",
    "VNB":      "pwell",
}
HIGH_TYPES = {"primary_power", "backup_power", "nwell"}

# Device uses that contradict a pg_type, as (device kind, terminal)
CONTRADICTIONS = {
    "primary_power":  {("nfet", "channel"), ("nfet", "body")},
    "backup_power":   {("nfet", "channel"), ("nfet", "body")},
    "primary_ground": {("pfet", "channel"), ("pfet", "body")},
    "nwell":          {("nfet", "body"), ("nfet", "channel"), ("pfet", "channel")},
    "pwell":          {("pfet", "body"), ("nfet", "channel"), ("pfet", "channel")},
}

# Device a power or ground pin sources, and the well type that device sits in
SOURCED = {
    "primary_power":  ("pfet", "nwell"),
    "backup_power":   ("pfet", "nwell"),
    "primary_ground": ("nfet", "pwell"),
}

STRENGTH_RATIO = 2.0     # a side wins a fight at this many times the other's conductance
LOOP_PASSES    = 4       # passes per start of a storage loop before it is undecided

# Reference device (W, L in um) of each model the lpflow cells use. Each is a
# size found in those cells, because the special_nfet bins hold no 1 um device.
# Any other model takes its reference from the cells read (reference_sizes).
REFERENCE_SIZES = {
    "sky130_fd_pr__nfet_01v8":         (0.42, 0.15),
    "sky130_fd_pr__special_nfet_01v8": (0.36, 0.15),
    "sky130_fd_pr__pfet_01v8_hvt":     (0.42, 0.15),
}
LPFLOW_MODELS = tuple(REFERENCE_SIZES)

X = "X"
Z = "Z"
RAIL = "\0rail"          # node of the merged rails of one side
OFF, MAYBE, ON = 0, 1, 2


def natural(names: Iterable[str]) -> list[str]:
    """Names sorted with their numbers in numeric order (X2 before X10)."""
    return sorted(names, key=lambda name: [int(part) if part.isdigit() else part
                                           for part in re.split(r"(\d+)", name)])


def pg_type(name: str) -> str:
    if name not in PG_TYPES:
        raise FanloadError(f"no pg_type for supply {name}; the kit's naming knows {', '.join(PG_TYPES)}")
    return PG_TYPES[name]


def conduction(device: Device, gate: object) -> int:
    if gate not in (0, 1):
        return MAYBE
    if device.kind == "nfet":
        return ON if gate == 1 else OFF
    return ON if gate == 0 else OFF


# ------------------------------------------------------------------------
# Structure
# ------------------------------------------------------------------------

@dataclass
class Component:
    """One channel-connected component."""
    index:   int
    nets:    list[str]
    devices: list[Device]
    inputs:  list[str]            # gate nets entering it
    outputs: list[str]            # nets that drive a gate or are ports
    rails:   list[str]            # supplies its channels touch

    @property
    def internal(self) -> set[str]:
        return set(self.nets) - set(self.outputs)


@dataclass
class Loop:
    members: list[int]            # component indices
    nets:    list[str]            # nets carried around the loop
    cuts:    list[str]            # nets started from the stored value
    order:   list[int]

    @property
    def state(self) -> str:
        return self.cuts[0]


@dataclass
class Fight:
    net:          str
    high:         float           # drive of each side as on-current, A
    low:          float
    high_devices: list[str]
    low_devices:  list[str]

    def describe(self) -> str:
        return (f"pull-up through {', '.join(self.high_devices)} ({self.high * 1e6:.3g} uA) against "
                f"pull-down through {', '.join(self.low_devices)} ({self.low * 1e6:.3g} uA)")


@dataclass
class Evaluation:
    values: dict[str, object]
    fights: dict[str, Fight] = field(default_factory=dict)
    held:   list[str] = field(default_factory=list)     # state nets of loops that hold


class SwitchModel:
    def __init__(self, cell: Cell, voltage_names: Iterable[str], on_current: dict[str, float]):
        self.cell = cell
        self.on_current = dict(on_current)
        self.pg_types = {port: pg_type(port) for port in cell.ports if port in set(voltage_names)}
        self.levels = {name: (1 if kind in HIGH_TYPES else 0) for name, kind in self.pg_types.items()}

        for device in cell.devices:
            self.conductance(device)

        self.graph = nx.MultiGraph()
        self.gate_loads: dict[str, list[Device]] = {}
        for device in cell.devices:
            self.graph.add_edge(device.drain, device.source, key=device.name, device=device)
            self.gate_loads.setdefault(device.gate, []).append(device)

        self._find_pins()
        self.components = self._components()
        self.driver = {net: component.index for component in self.components for net in component.nets}
        self._check_gates()
        self._check_rails()
        self.component_graph = self._component_graph()
        self.loops, self.order = self._loops()

    # --------------------------------------------------------------------
    # Pins and components

    def conductance(self, device: Device) -> float:
        if device.model not in self.on_current:
            raise FanloadError(f"no on-current for model {device.model} of {device.name} in {self.cell.name}")
        return device.squares * self.on_current[device.model]

    def on_channel(self, net: str) -> bool:
        return net in self.graph

    def _find_pins(self) -> None:
        self.inputs: list[str] = []
        self.outputs: list[str] = []
        for port in self.cell.ports:
            if port in self.pg_types:
                continue
            if self.on_channel(port):
                self.outputs.append(port)
            elif port in self.gate_loads:
                self.inputs.append(port)
            else:
                raise FanloadError(f"port {port} of {self.cell.name} reaches no device")

    def _components(self) -> list[Component]:
        signals = self.graph.subgraph(net for net in self.graph if net not in self.pg_types)
        components = []
        for nets in sorted((sorted(piece) for piece in nx.connected_components(signals))):
            members = set(nets)
            devices = [device for device in self.cell.devices
                       if device.drain in members or device.source in members]
            rails = sorted({net for device in devices for net in (device.drain, device.source)
                            if net in self.pg_types})
            inputs = sorted({device.gate for device in devices})
            outputs = [net for net in nets if net in self.gate_loads or net in self.cell.ports]
            components.append(Component(len(components), nets, devices, inputs, outputs, rails))
        return components

    def _check_gates(self) -> None:
        for net, devices in self.gate_loads.items():
            if net in self.pg_types or net in self.inputs or net in self.driver:
                continue
            names = ", ".join(device.name for device in devices)
            raise FanloadError(f"net {net} of {self.cell.name} drives the gates of {names} but nothing drives it")

    def _check_rails(self) -> None:
        # An internal net counts as reaching a rail only through other internal
        # nets: a path through another stage's output is no supply, and taking
        # it would let a cut pull-down pass as a three-state output.
        for component in self.components:
            internal = component.internal
            for net in component.nets:
                reached = self._reaches_rail(net, internal) if net in internal else bool(component.rails)
                if not reached:
                    names = ", ".join(natural({key for _, _, key in self.graph.edges(net, keys=True)}))
                    raise FanloadError(f"net {net} of {self.cell.name} sources or sinks {names} "
                                       f"but reaches no rail through any device")

    def _reaches_rail(self, start: str, internal: set[str]) -> bool:
        seen, stack = {start}, [start]
        while stack:
            for neighbour in self.graph.neighbors(stack.pop()):
                if neighbour in self.pg_types:
                    return True
                if neighbour in internal and neighbour not in seen:
                    seen.add(neighbour)
                    stack.append(neighbour)
        return False

    def _component_graph(self) -> nx.DiGraph:
        graph = nx.DiGraph()
        graph.add_nodes_from(component.index for component in self.components)
        for component in self.components:
            for net in component.inputs:
                if net in self.driver:
                    source = self.driver[net]
                    if not graph.has_edge(source, component.index):
                        graph.add_edge(source, component.index, nets=set())
                    graph.edges[source, component.index]["nets"].add(net)
        return graph

    def _loops(self) -> tuple[list[Loop], list[list[int]]]:
        condensed = nx.condensation(self.component_graph)
        loops, order = [], []
        for node in nx.topological_sort(condensed):
            members = sorted(condensed.nodes[node]["members"])
            order.append(members)
            if len(members) == 1 and not self.component_graph.has_edge(members[0], members[0]):
                continue
            inside = self.component_graph.subgraph(members)
            carried = nx.MultiDiGraph()
            carried.add_nodes_from(members)
            for first, second, data in inside.edges(data=True):
                for net in sorted(data["nets"]):
                    carried.add_edge(first, second, key=net)
            nets = sorted({net for _, _, net in carried.edges(keys=True)})

            # Cut the loop at the first net name of each remaining cycle and
            # start every cut net from the stored value, so that no X is
            # carried round a loop that only the graph sees.
            cuts = []
            while not nx.is_directed_acyclic_graph(carried):
                cycle = nx.find_cycle(carried)
                net = min(key for _, _, key in cycle)
                cuts.append(net)
                carried.remove_edges_from([edge for edge in list(carried.edges(keys=True)) if edge[2] == net])
            loops.append(Loop(members, nets, cuts, list(nx.topological_sort(carried))))
        return loops, order

    # --------------------------------------------------------------------
    # Supplies

    def pg_uses(self, name: str) -> set[tuple[str, str]]:
        uses = set()
        for device in self.cell.devices:
            if name in (device.drain, device.source):
                uses.add((device.kind, "channel"))
            if name == device.body:
                uses.add((device.kind, "body"))
            if name == device.gate:
                uses.add((device.kind, "gate"))
        return uses

    def contradictions(self, name: str) -> list[str]:
        found = []
        for kind, terminal in sorted(self.pg_uses(name) & CONTRADICTIONS[self.pg_types[name]]):
            devices = [device.name for device in self.cell.devices
                       if device.kind == kind and (name == device.body if terminal == "body"
                                                   else name in (device.drain, device.source))]
            found.append(f"{name} ({self.pg_types[name]}) is on the {terminal} of {kind} {', '.join(devices)}")
        return found

    def biases(self, name: str) -> list[str]:
        """Bodies of the devices whose channels a power or ground pin sources."""
        kind, _ = SOURCED.get(self.pg_types[name], (None, None))
        return natural({device.body for device in self.cell.devices
                        if device.kind == kind and name in (device.drain, device.source)})

    def rails_of(self, component: Component) -> tuple[list[str], list[str]]:
        """Power and ground supplies of a component's channels."""
        power = [rail for rail in component.rails if self.pg_types[rail] in ("primary_power", "backup_power")]
        ground = [rail for rail in component.rails if self.pg_types[rail] == "primary_ground"]
        return power, ground

    # --------------------------------------------------------------------
    # Evaluation

    def evaluate(self, vector: dict[str, object], state: dict[str, int] | None = None) -> Evaluation:
        """Value of every net for one input vector; state picks the start of loops that hold."""
        unknown = sorted(set(vector) - set(self.inputs))
        missing = [name for name in self.inputs if name not in vector]
        if unknown or missing:
            raise FanloadError(f"vector {vector} of {self.cell.name} names {unknown or 'no unknown input'} "
                               f"and lacks {missing or 'no input'}")
        values: dict[str, object] = dict(self.levels)
        for name in self.inputs:
            if vector[name] not in (0, 1, X):
                raise FanloadError(f"input {name} of {self.cell.name} has value {vector[name]!r}, not 0, 1 or X")
            values[name] = vector[name]

        evaluation = Evaluation(values)
        loops = {tuple(loop.members): loop for loop in self.loops}
        for members in self.order:
            loop = loops.get(tuple(members))
            if loop is None:
                found, fights = self.evaluate_component(self.components[members[0]], values)
                values.update(found)
                evaluation.fights.update(fights)
            else:
                self._evaluate_loop(loop, evaluation, vector, state or {})
        return evaluation

    def _evaluate_loop(self, loop: Loop, evaluation: Evaluation, vector: dict, state: dict[str, int]) -> None:
        starts = [self._settle(loop, evaluation.values, start, vector) for start in (0, 1)]
        (zero, zero_fights), (one, one_fights) = starts
        if zero == one:
            evaluation.values.update(zero)
            evaluation.fights.update(zero_fights)
            return

        evaluation.held.append(loop.state)
        if loop.state in state:
            found, fights = starts[1 if state[loop.state] else 0]
            evaluation.values.update(found)
            evaluation.fights.update(fights)
            return
        evaluation.values.update({net: (zero[net] if zero[net] == one[net] else X) for net in zero})
        evaluation.fights.update({net: fight for net, fight in zero_fights.items() if net in one_fights})

    def _settle(self, loop: Loop, outside: dict, start: int, vector: dict) -> tuple[dict, dict]:
        values = dict(outside)
        for index in loop.members:
            values.update({net: X for net in self.components[index].nets})
        values.update({net: start for net in loop.cuts})

        # Fights of every pass are kept, the latest first, because a fight
        # that leaves X on the loop is gone from the pass after it.
        previous = None
        fights: dict[str, Fight] = {}
        for _ in range(LOOP_PASSES):
            for index in loop.order:
                found, found_fights = self.evaluate_component(self.components[index], values)
                values.update(found)
                fights.update(found_fights)
            current = {net: values[net] for index in loop.members for net in self.components[index].nets}
            if current == previous:
                return current, fights
            previous = current
        raise FanloadError(f"storage loop through {', '.join(loop.nets)} of {self.cell.name} reaches no fixed "
                           f"point in {LOOP_PASSES} passes from {loop.state}={start} at {vector_key(vector)}")

    def evaluate_component(self, component: Component, values: dict) -> tuple[dict, dict[str, Fight]]:
        states, weights = {}, {}
        for device in component.devices:
            gate = values.get(device.gate, X)
            states[device.name] = conduction(device, gate if gate in (0, 1) else X)
            weights[device.name] = self.conductance(device)

        high = {rail for rail in component.rails if self.levels[rail] == 1}
        low = {rail for rail in component.rails if self.levels[rail] == 0}
        definite = [device for device in component.devices if states[device.name] == ON]
        possible = [device for device in component.devices if states[device.name] != OFF]

        high_on, high_graph = self._strengths(component.nets, definite, weights, high, low)
        low_on, low_graph = self._strengths(component.nets, definite, weights, low, high)
        high_may, _ = self._strengths(component.nets, possible, weights, high, low)
        low_may, _ = self._strengths(component.nets, possible, weights, low, high)

        found, fights = {}, {}
        for net in component.nets:
            if high_may[net] == 0 and low_may[net] == 0:
                found[net] = Z
            elif high_on[net] > 0 and high_on[net] >= STRENGTH_RATIO * low_may[net]:
                found[net] = 1
            elif low_on[net] > 0 and low_on[net] >= STRENGTH_RATIO * high_may[net]:
                found[net] = 0
            else:
                found[net] = X
                if high_on[net] > 0 and low_on[net] > 0:
                    fights[net] = Fight(net, high_on[net], low_on[net],
                                        _carrying(high_graph, net), _carrying(low_graph, net))
        return found, fights

    def _strengths(self, nets: list[str], devices: list[Device], weights: dict[str, float],
                   side: set[str], other: set[str]) -> tuple[dict[str, float], nx.MultiGraph]:
        """Conductance from each net to the side's rails, the other side's rails left open."""
        rail = RAIL
        graph = nx.MultiGraph()
        graph.add_nodes_from(nets)
        graph.add_node(rail)
        for device in devices:
            ends = [rail if net in side else net for net in (device.drain, device.source)]
            if any(net in other for net in ends) or ends[0] == ends[1]:
                continue
            graph.add_edge(ends[0], ends[1], key=device.name, weight=weights[device.name])

        strengths = {net: 0.0 for net in nets}
        reached = sorted(nx.node_connected_component(graph, rail) - {rail})
        if not reached:
            return strengths, graph

        position = {net: index for index, net in enumerate(reached)}
        laplacian = np.zeros((len(reached), len(reached)))
        for first, second, weight in graph.subgraph(reached + [rail]).edges(data="weight"):
            for net in (first, second):
                if net in position:
                    laplacian[position[net], position[net]] += weight
            if first in position and second in position:
                laplacian[position[first], position[second]] -= weight
                laplacian[position[second], position[first]] -= weight
        resistance = np.diag(np.linalg.inv(laplacian))

        for net in reached:
            strengths[net] = float(1.0 / resistance[position[net]])
        return strengths, graph


def _carrying(graph: nx.MultiGraph, net: str) -> list[str]:
    """Devices on some path from net to the merged rail of a side."""
    simple = nx.Graph()
    for first, second, key in graph.edges(keys=True):
        if not simple.has_edge(first, second):
            simple.add_edge(first, second, devices=[])
        simple.edges[first, second]["devices"].append(key)
    if not simple.has_edge(net, RAIL):
        simple.add_edge(net, RAIL, devices=[])
    for edges in nx.biconnected_component_edges(simple):
        if (net, RAIL) in edges or (RAIL, net) in edges:
            return natural(key for first, second in edges for key in simple.edges[first, second]["devices"])
    return []


# ------------------------------------------------------------------------
# On-current per square
# ------------------------------------------------------------------------

def _corner(corner: kit.Corner | str) -> kit.Corner:
    return corner if isinstance(corner, kit.Corner) else kit.corner(corner)


def _short(model: str) -> str:
    return model.removeprefix("sky130_fd_pr__")


def reference_sizes(cells: Iterable[Cell]) -> dict[str, tuple[float, float]]:
    """Reference device (W, L in um) of every model the cells use."""
    subset = {name.lower() for name in DEVICES}
    sizes: dict[str, tuple[float, float]] = {}
    for cell in cells:
        for device in cell.devices:
            if device.model.lower() not in subset:
                raise FanloadError(f"{cell.name}: model {device.model} of {device.name} is not in the model subset "
                                   f"({', '.join(DEVICES)})")

            # A model without a kit reference takes the cell's narrowest device, then
            # its shortest, so that the reference lies in one of the model's bins.
            size = REFERENCE_SIZES.get(device.model, (device.width, device.length))
            sizes[device.model] = min(sizes.get(device.model, size), size)
    return sizes


def ion_deck(corner: kit.Corner | str, models: Iterable[str] = LPFLOW_MODELS,
             sizes: dict[str, tuple[float, float]] = REFERENCE_SIZES) -> tuple[str, list[str]]:
    corner = _corner(corner)
    devices, prints, names = [], [], []
    for model in models:
        if model not in sizes:
            raise FanloadError(f"no reference size for model {model}; known: {', '.join(sizes)}")
        width, length = sizes[model]
        short = _short(model)
        kind = "nfet" if "nfet" in short else "pfet"
        gate, source = ("vdd", "0") if kind == "nfet" else ("0", "vdd")
        devices += [f"vd_{short:<22} d_{short:<22} 0 {corner.vdd / 2:g}",
                    f"X{short:<23} d_{short:<22} {gate:<4} {source:<4} {source:<4} {model} "
                    f"w={width:g} l={length:g}"]
        prints += [f"let ion_{short} = abs(i(vd_{short})) / {width / length:.12g}",
                   f'echo "ion_{short} = $&ion_{short}"']
        names.append(f"ion_{short}")
    fields = {"vdd": f"{corner.vdd:g}", "devices": "\n".join(devices), "prints": "\n".join(prints)}
    return deck.render("ion.sp", corner, cell=None, fields=fields), names


@functools.cache
def _on_current(corner: kit.Corner, models: tuple[str, ...], sizes: tuple[tuple[str, tuple[float, float]], ...],
                build: str | None) -> tuple[tuple[str, float], ...]:
    text, names = ion_deck(corner, models, dict(sizes))
    run = ngspice.Run(name=f"ion/{corner.name}/{'_'.join(_short(model) for model in models)}", deck=text,
                      expects=names)
    results = ngspice.run([run], jobs=1, build=build, progress=False)[0]
    found = []
    for model, name in zip(models, names):
        value = results[name]
        if value is None or not value > 0:
            raise FanloadError(f"on-current of {model} at {corner.name} is {value}, not a positive current")
        found.append((model, value))
    return tuple(found)


def on_current_per_square(corner: kit.Corner | str, models: Iterable[str] = LPFLOW_MODELS,
                          build: str | None = None,
                          sizes: dict[str, tuple[float, float]] = REFERENCE_SIZES) -> dict[str, float]:
    """Drain current per square (A) of each model at Vgs = VDD and Vds = VDD/2."""
    return dict(_on_current(_corner(corner), tuple(models), tuple(sizes.items()),
                            None if build is None else str(build)))


def cell_on_current(corner: kit.Corner | str, cells: Iterable[Cell], build: str | None = None) -> dict[str, float]:
    """On-current per square of the lpflow models and of every other model the cells use."""
    sizes = reference_sizes(cells)
    found = on_current_per_square(corner, LPFLOW_MODELS, build)

    # one deck per other model, so that its figure does not move with the models beside it
    for model, size in sorted(sizes.items()):
        if model not in REFERENCE_SIZES:
            found.update(on_current_per_square(corner, [model], build, {model: size}))
    return found
