# ------------------------------------------------------------------------
# sta.py  SPEF and Verilog writers and OpenSTA sessions
# ------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from string import Template

from .model import FanloadError

TEMPLATES = Path(__file__).resolve().parent / "sta"
MATCH_NS  = 1.5e-6                          # ns, one report against the other at six digits
EDGES     = {"^": "rise", "v": "fall"}


# ------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Net:
    """One net: C1 at the driver, R to one internal node, C2 there, and the loads on that node through 0 ohm."""
    name:   str
    driver: str                         # INSTANCE:PIN, or a port
    loads:  tuple[str, ...]             # INSTANCE:PIN or ports
    c1:     float = 0.0                 # fF
    r:      float = 0.0                 # kohm
    c2:     float = 0.0                 # fF

    @property
    def total(self) -> float:
        return self.c1 + self.c2


NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*(?::[A-Za-z_][A-Za-z0-9_]*)?$")


def _number(value: float) -> str:
    return format(value, ".9g")


def _connection(name: str, driver: bool) -> str:
    """A *CONN line; ports drive into the design as I and are driven as O, pins the other way round."""
    if ":" in name:
        return f"*I {name} {'O' if driver else 'I'}"
    return f"*P {name} {'I' if driver else 'O'}"


def spef(design: str, nets: list[Net], inputs: list[str], outputs: list[str]) -> str:
    """IEEE 1481 SPEF of the nets, in fF and kohm."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "fanload"', '*VENDOR "fanload"',
             '*PROGRAM "fanload"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM",
             "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{port} I" for port in inputs] + [f"{port} O" for port in outputs]
    for net in nets:
        for name in (net.name, net.driver, *net.loads):
            if not NAME.match(name):
                raise FanloadError(f"SPEF net {net.name}: {name!r} is not a plain name or INSTANCE:PIN")
        if not net.loads:
            raise FanloadError(f"SPEF net {net.name} has no load")
        for label, value in (("C1", net.c1), ("R", net.r), ("C2", net.c2)):
            if not value >= 0:
                raise FanloadError(f"SPEF net {net.name}: {label} {value!r} must be zero or more")
        node = f"{net.name}:1"
        lines += ["", f"*D_NET {net.name} {_number(net.total)}", "*CONN", _connection(net.driver, True)]
        lines += [_connection(load, False) for load in net.loads]
        caps = [(net.driver, net.c1), (node, net.c2)]
        if any(value > 0 for _, value in caps):
            lines.append("*CAP")
            lines += [f"{k} {name} {_number(value)}"
                      for k, (name, value) in enumerate([pair for pair in caps if pair[1] > 0], start=1)]
        lines += ["*RES", f"1 {net.driver} {node} {_number(net.r)}"]
        lines += [f"{k} {node} {load} 0" for k, load in enumerate(net.loads, start=2)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name:  str
    cell:  str
    pins:  tuple[tuple[str, str], ...]  # pin and its net, or 1'b0 and 1'b1 for a tied pin


TIES = {"1'b0", "1'b1"}


def verilog(module: str, inputs: list[str], outputs: list[str], instances: list[Instance],
            wires: list[str] = ()) -> str:
    """A structural netlist of the instances; every net is a port or a declared wire."""
    known = set(inputs) | set(outputs) | set(wires)
    lines = [f"module {module} ({', '.join(list(inputs) + list(outputs))});"]
    lines += [f"  input {port};" for port in inputs] + [f"  output {port};" for port in outputs]
    lines += [f"  wire {net};" for net in wires]
    lines.append("")
    for instance in instances:
        for pin, net in instance.pins:
            if net not in known and net not in TIES:
                raise FanloadError(f"Verilog instance {instance.name}: pin {pin} is on {net!r}, which is no port, "
                                   f"wire or tie")
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# SDF
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class IoPath:
    instance: str
    cell:     str                       # Liberty cell name
    input:    str
    output:   str
    rise:     float                     # ns, to the output's rising edge
    fall:     float                     # ns, to the output's falling edge


@dataclass(frozen=True)
class Interconnect:
    driver: str                         # INSTANCE/PIN
    load:   str                         # INSTANCE/PIN, or a port
    rise:   float                       # ns
    fall:   float                       # ns


IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SDF_PIN    = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*(?:/[A-Za-z_][A-Za-z0-9_]*)?$")


def _sdf_number(value: float) -> str:
    """Nine significant digits in fixed point.

    OpenSTA's SDF reader refuses an exponent on a whole mantissa (1e-05) and a bare trailing point, so no
    exponent is written at all.
    """
    return format(Decimal(format(value + 0.0, ".9g")), "f")


def _delays(what: str, rise: float, fall: float) -> str:
    for edge, value in (("rise", rise), ("fall", fall)):
        if not math.isfinite(value):
            raise FanloadError(f"SDF {what}: {edge} delay {value!r} is not a finite number")
    return f"({_sdf_number(rise)}) ({_sdf_number(fall)})"


def sdf(design: str, iopaths: list[IoPath], interconnects: list[Interconnect]) -> str:
    """SDF 3.0 of the cell and interconnect delays, in ns."""
    if not IDENTIFIER.match(design):
        raise FanloadError(f"SDF design {design!r} is not a plain name")

    # cells
    cells: dict[str, str] = {}
    rows: dict[str, list[str]] = {}
    arcs: set[tuple[str, str, str]] = set()
    for path in iopaths:
        what = f"IOPATH {path.instance} {path.input} {path.output}"
        for name in (path.instance, path.cell, path.input, path.output):
            if not IDENTIFIER.match(name):
                raise FanloadError(f"SDF {what}: {name!r} is not a plain name")
        if cells.setdefault(path.instance, path.cell) != path.cell:
            raise FanloadError(f"SDF {what}: instance {path.instance} is given as {cells[path.instance]} "
                               f"and {path.cell}")
        if (path.instance, path.input, path.output) in arcs:
            raise FanloadError(f"SDF {what} is given twice")
        arcs.add((path.instance, path.input, path.output))
        rows.setdefault(path.instance, []).append(
            f"(IOPATH {path.input} {path.output} {_delays(what, path.rise, path.fall)})")

    # nets
    wires: list[str] = []
    pairs: set[tuple[str, str]] = set()
    for wire in interconnects:
        what = f"INTERCONNECT {wire.driver} {wire.load}"
        for name in (wire.driver, wire.load):
            if not SDF_PIN.match(name):
                raise FanloadError(f"SDF {what}: {name!r} is not a plain name or INSTANCE/PIN")
        if (wire.driver, wire.load) in pairs:
            raise FanloadError(f"SDF {what} is given twice")
        pairs.add((wire.driver, wire.load))
        wires.append(f"(INTERCONNECT {wire.driver} {wire.load} {_delays(what, wire.rise, wire.fall)})")

    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")', '  (VENDOR "fanload")',
             '  (PROGRAM "fanload")', '  (VERSION "1")', "  (DIVIDER /)", "  (TIMESCALE 1ns)"]
    blocks = [(f'"{cells[name]}"', f"(INSTANCE {name})", rows[name]) for name in rows]
    if wires:
        blocks.append((f'"{design}"', "(INSTANCE)", wires))
    for celltype, instance, entries in blocks:
        lines += ["  (CELL", f"    (CELLTYPE {celltype})", f"    {instance}", "    (DELAY", "      (ABSOLUTE"]
        lines += [f"        {entry}" for entry in entries]
        lines += ["      )", "    )", "  )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------

def template(name: str) -> Template:
    path = TEMPLATES / name
    if not path.is_file():
        raise FanloadError(f"OpenSTA template not found: {path}")
    return Template(path.read_text())


def render(name: str, fields: dict) -> str:
    try:
        return template(name).substitute({key: str(value) for key, value in fields.items()})
    except KeyError as error:
        raise FanloadError(f"OpenSTA template {name} needs the field {error.args[0]}") from None
    except ValueError as error:
        raise FanloadError(f"OpenSTA template {name} is malformed: {error}") from None


def run_session(script: str, folder: Path, name: str) -> tuple[list[str], Path]:
    """Run one script in OpenSTA; an exit other than 0 or any warning or error fails and names the log."""
    binary = shutil.which("sta")
    if binary is None:
        raise FanloadError("sta (OpenSTA) not found on PATH; the OpenSTA column needs it")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.tcl").write_text(script)
    log = folder / f"{name}.log"
    done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    log.write_text(text)
    lines = text.splitlines()
    for line in lines:
        if line.startswith(("Warning", "Error")):
            raise FanloadError(f"OpenSTA: {line.strip()} (log {log})")
    if done.returncode != 0:
        raise FanloadError(f"OpenSTA exited with {done.returncode} (log {log})")
    return lines, log


# ------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?"

SHAPES = {
    "point":      r"fanload point (\d+)",
    "done":       r"fanload done",
    "annotation": r"Found (\d+) (unannotated|partially unannotated) drivers\.",
    "sdf_over":   r"\s+Not",
    "sdf_head":   r"Delay type\s+Total\s+Annotated\s+Annotated",
    "sdf_row":    r"([a-z][a-z ]* arcs)\s+(\d+)\s+(\d+)\s+(\d+)",
    "sdf_sum":    r"\s+(\d+)\s+(\d+)\s+(\d+)",
    "sdf_list":   r"Unannotated Arcs",
    "sdf_arc":    r" ([a-z][a-z ]*?)\s+(\S+ -> \S+)",
    "library":    r"Library: \S+",
    "cell":       r"Cell: \S+",
    "sense":      r"Arc sense: \S+",
    "type":       r"Arc type: \S+",
    "arc":        r"(\S+) ([\^v]) -> (\S+) ([\^v])",
    "pi":         rf"Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})",
    "pvt":        rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}",
    "axis_head":  rf"------- \w+ = {NUMBER}",
    "axis":       rf"\|\s+\w+ = {NUMBER}",
    "index":      rf"\|(?:\s+{NUMBER})+",
    "table_rule": r"v\s+-+",
    "row":        rf"{NUMBER} \|(?:\s+{NUMBER})+",
    "value":      rf"Table value = {NUMBER}",
    "scale":      rf"PVT scale factor = {NUMBER}",
    "delay":      rf"Delay = ({NUMBER})",
    "slew":       rf"Slew = ({NUMBER})",
    "wave":       rf"Driver waveform slew = ({NUMBER})",
    "dots":       r"\.+",
    "start":      r"Startpoint: (\S+) \(.*\)",
    "end":        r"Endpoint: (\S+) \(.*\)",
    "group":      r"Path Group: \S+",
    "path_type":  r"Path Type: max",
    "columns":    r"\s*Slew\s+Delay\s+Time\s+Description",
    "rule":       r"-+",
    "external":   rf"\s+({NUMBER})\s+({NUMBER}) ([\^v]) input external delay",
    "step":       rf"\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([\^v]) (\S+) \((.+)\)",
    "arrival":    rf"\s+({NUMBER})\s+data arrival time",
    "free":       r"\(Path is unconstrained\)",
    "blank":      r"",
}
PATTERNS = {kind: re.compile(f"^{shape}$") for kind, shape in SHAPES.items()}


@dataclass
class Gate:
    """One edge of a report_dcalc block."""
    from_pin:   str
    in_edge:    str
    to_pin:     str
    out_edge:   str
    pi:         tuple[float, float, float] | None = None   # near pF, kohm, far pF, as OpenSTA reduced the net
    ceff:       float | None = None                        # pF
    delay:      float | None = None                        # ns
    table_slew: float | None = None
    wave_slew:  float | None = None

    @property
    def slew(self) -> float | None:
        """The slew OpenSTA propagates: its driver waveform's where it prints one, else the table's."""
        return self.wave_slew if self.wave_slew is not None else self.table_slew


@dataclass
class Step:
    slew:  float
    delay: float
    time:  float
    edge:  str
    name:  str
    kind:  str


@dataclass
class PathReport:
    start:    str
    end:      str
    external: float | None = None
    steps:    list[Step] | None = None
    arrival:  float | None = None


@dataclass
class Block:
    """Everything the session printed after one point marker."""
    gates: list[Gate]
    paths: list[PathReport]


@dataclass
class Annotation:
    """report_annotated_delay's table by delay type, and the arcs it lists as not annotated."""
    counts:  dict[str, tuple[int, int, int]] = field(default_factory=dict)   # total, annotated, not
    missing: list[str] = field(default_factory=list)


@dataclass
class Session:
    unannotated: dict[str, int]
    blocks:      dict[int, Block]
    annotation:  Annotation = field(default_factory=Annotation)


def parse(lines: list[str], log: Path | str = "the session log") -> Session:
    """Every line of a session's output, by its shape; a line of no known shape fails."""
    unannotated: dict[str, int] = {}
    annotation = Annotation()
    table = listing = False
    blocks: dict[int, Block] = {}
    block: Block | None = None
    gate: Gate | None = None
    path: PathReport | None = None
    finished = False

    def fail(number: int, why: str):
        raise FanloadError(f"OpenSTA report, line {number} of {log}: {why}: {lines[number - 1].strip()!r}")

    for number, raw in enumerate(lines, start=1):
        line = raw.rstrip()
        kind, match = next(((kind, pattern.match(line)) for kind, pattern in PATTERNS.items()
                            if pattern.match(line)), (None, None))
        if kind is None:
            fail(number, "unparsed line")
        if finished and kind != "blank":
            fail(number, "line after the end of the session")
        if kind == "done":
            finished = True
        elif kind == "annotation":
            unannotated[match.group(2)] = int(match.group(1))
        elif kind.startswith("sdf_"):
            if kind in ("sdf_row", "sdf_sum") and not table:
                fail(number, "annotation count outside its table")
            if kind == "sdf_arc" and not listing:
                fail(number, "arc outside the list of unannotated arcs")
            if kind == "sdf_row" and match.group(1) in annotation.counts:
                fail(number, f"second count of {match.group(1)}")
            table = table or kind == "sdf_head"
            listing = kind in ("sdf_list", "sdf_arc")
            if kind == "sdf_row":
                annotation.counts[match.group(1)] = tuple(int(text) for text in match.groups()[1:])
            elif kind == "sdf_arc":
                annotation.missing.append(match.group(2))
        elif kind == "point":
            index = int(match.group(1))
            if index in blocks:
                fail(number, "point printed twice")
            block, gate, path, listing = Block([], []), None, None, False
            blocks[index] = block
        elif kind in ("library", "cell", "sense", "type", "pvt", "axis_head", "axis", "index", "table_rule",
                      "row", "value", "scale", "dots", "group", "path_type", "columns", "rule", "free", "blank"):
            # the annotation table's rules come before the first point
            if block is None and kind != "blank" and not (kind == "rule" and table):
                fail(number, "report line before any point")
        elif block is None:
            fail(number, "report line before any point")
        elif kind == "arc":
            gate = Gate(match.group(1), EDGES[match.group(2)], match.group(3), EDGES[match.group(4)])
            block.gates.append(gate)
        elif kind in ("pi", "delay", "slew", "wave"):
            if gate is None:
                fail(number, "delay calculation figure outside an arc")
            values = [float(text) for text in match.groups()]
            if kind == "pi":
                if gate.pi is not None:
                    fail(number, "second reduced pi for one arc")
                gate.pi, gate.ceff = (values[0], values[1], values[2]), values[3]
            else:
                field = {"delay": "delay", "slew": "table_slew", "wave": "wave_slew"}[kind]
                if getattr(gate, field) is not None:
                    fail(number, f"second {kind} for one arc")
                setattr(gate, field, values[0])
        elif kind == "start":
            path = PathReport(match.group(1), "", steps=[])
            block.paths.append(path)
        elif kind in ("end", "external", "step", "arrival"):
            if path is None:
                fail(number, "path line outside a path")
            if kind == "end":
                path.end = match.group(1)
            elif kind == "external":
                path.external = float(match.group(2))
            elif kind == "step":
                path.steps.append(Step(float(match.group(1)), float(match.group(2)), float(match.group(3)),
                                       EDGES[match.group(4)], match.group(5), match.group(6)))
            else:
                path.arrival = float(match.group(1))
    if not finished:
        raise FanloadError(f"OpenSTA report of {log} ends before the session's end marker")
    return Session(unannotated, blocks, annotation)


def read_check(session: Session, log: Path | str) -> None:
    """Both annotation counts printed and zero: every driver of the design has its SPEF net."""
    for kind in ("unannotated", "partially unannotated"):
        if kind not in session.unannotated:
            raise FanloadError(f"OpenSTA printed no count of {kind} drivers (log {log})")
        if session.unannotated[kind]:
            raise FanloadError(f"OpenSTA found {session.unannotated[kind]} {kind} drivers (log {log})")


def annotation_check(session: Session, log: Path | str, cell_arcs: int, tied: list[str] = ()) -> int:
    """The count of annotated cell arcs, when OpenSTA finds all cell_arcs annotated and only the arcs from tied
    pins (as u1/SLEEP -> u1/X) left without an SDF delay."""
    counts = session.annotation.counts.get("cell arcs")
    if counts is None:
        raise FanloadError(f"OpenSTA printed no count of annotated cell arcs (log {log})")
    total, annotated, missing = counts
    if total != cell_arcs + len(tied):
        raise FanloadError(f"OpenSTA counts {total} cell arcs, the design has {cell_arcs + len(tied)} (log {log})")
    unexpected = sorted(set(session.annotation.missing) - set(tied))
    if missing != len(tied) or annotated != cell_arcs or unexpected or len(session.annotation.missing) != len(tied):
        listed = ", ".join(unexpected or session.annotation.missing) or "none listed"
        raise FanloadError(f"OpenSTA finds {annotated} of the {cell_arcs} cell arcs of the path annotated by the "
                           f"SDF, and {missing} not annotated ({listed}) (log {log})")
    return annotated


# ------------------------------------------------------------------------
# Delay calculation on pi loads
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """One arc edge of one cell driving a pi load from one input transition."""
    cell:       str
    input:      str
    output:     str
    side:       tuple                   # ((pin, level), ...)
    in_edge:    str
    out_edge:   str
    transition: float                   # ns
    c1:         float                   # fF
    r:          float                   # kohm
    c2:         float                   # fF


@dataclass(frozen=True)
class Figures:
    """OpenSTA's figures at one point, in ns and fF."""
    near_delay: float
    near_slew:  float
    far_delay:  float
    far_slew:   float
    ceff:       float                   # from the reduced pi
    pi:         tuple[float, float, float]   # near fF, kohm, far fF
    table_slew: float                   # the table's transition at Ceff


@dataclass
class Design:
    """The Verilog, SPEF and Tcl of one session, one instance per point."""
    verilog: str
    spef:    str
    script:  str


def design(points: list[Point], liberty: Path, folder: Path, name: str = "ceff") -> Design:
    inputs = [f"in{k}" for k in range(len(points))]
    outputs = [f"out{k}" for k in range(len(points))]
    instances, nets, blocks = [], [], []
    for k, point in enumerate(points):
        pins = [(point.input, inputs[k])]
        pins += [(pin, "1'b1" if level else "1'b0") for pin, level in point.side]
        pins.append((point.output, outputs[k]))
        instances.append(Instance(f"u{k}", point.cell, tuple(pins)))
        nets.append(Net(inputs[k], inputs[k], (f"u{k}:{point.input}",)))
        nets.append(Net(outputs[k], f"u{k}:{point.output}", (outputs[k],), point.c1, point.r, point.c2))
        blocks.append(render("dcalc_point.tcl", {
            "index": k, "instance": f"u{k}", "input": point.input, "output": point.output,
            "in_edge": point.in_edge, "out_edge": point.out_edge, "in_port": inputs[k],
            "out_port": outputs[k]}).rstrip())
    transitions = "\n".join(f"set_input_transition {point.transition:.9g} [get_ports {inputs[k]}]"
                            for k, point in enumerate(points))
    script = render("dcalc.tcl", {"liberty": Path(liberty).resolve(), "verilog": folder.resolve() / f"{name}.v",
                                  "spef": folder.resolve() / f"{name}.spef", "design": name,
                                  "transitions": transitions, "points": "\n".join(blocks)})
    return Design(verilog(name, inputs, outputs, instances), spef(name, nets, inputs, outputs), script)


def point_figures(point: Point, index: int, block: Block | None, log: Path | str) -> Figures:
    """OpenSTA's figures of one point from its report block; anything missing or unpaired fails."""
    where = f"point {index} ({point.cell} {point.input}->{point.output} {point.out_edge}, log {log})"
    if block is None:
        raise FanloadError(f"OpenSTA printed nothing for {where}")
    gates = [gate for gate in block.gates if (gate.in_edge, gate.out_edge) == (point.in_edge, point.out_edge)]
    if len(gates) != 1:
        raise FanloadError(f"OpenSTA printed {len(gates)} delay calculations of the edge for {where}")
    gate = gates[0]
    for name in ("delay", "slew", "pi"):
        if getattr(gate, name) is None:
            raise FanloadError(f"OpenSTA printed no {name} for {where}")
    if len(block.paths) != 1:
        raise FanloadError(f"OpenSTA printed {len(block.paths)} paths for {where}")
    path = block.paths[0]
    if path.arrival is None or path.external is None:
        raise FanloadError(f"OpenSTA's path has no {'arrival' if path.arrival is None else 'input delay'} "
                           f"for {where}")
    names = [step.name for step in path.steps]
    instance = f"u{index}"
    if names != [f"in{index}", f"{instance}/{point.output}", f"out{index}"]:
        raise FanloadError(f"OpenSTA's path runs through {', '.join(names) or 'nothing'} for {where}")
    driver, port = path.steps[1], path.steps[2]
    edges = [step.edge for step in path.steps]
    if edges != [point.in_edge, point.out_edge, point.out_edge]:
        raise FanloadError(f"OpenSTA's path has the edges {', '.join(edges)} for {where}")
    if abs(path.external) > MATCH_NS or abs(path.steps[0].time) > MATCH_NS:
        raise FanloadError(f"OpenSTA's path starts at {path.steps[0].time} ns, not 0, for {where}")
    if abs(driver.delay - gate.delay) > MATCH_NS or abs(driver.slew - gate.slew) > MATCH_NS:
        raise FanloadError(f"report_checks gives {driver.delay} ns and {driver.slew} ns at the driver, "
                           f"report_dcalc {gate.delay} ns and {gate.slew} ns, for {where}")
    if abs(port.time - path.arrival) > MATCH_NS:
        raise FanloadError(f"OpenSTA's arrival {path.arrival} ns is not its last step's time {port.time} ns "
                           f"for {where}")
    near, resistance, far = gate.pi
    return Figures(gate.delay, gate.slew, port.time, port.slew, gate.ceff * 1e3,
                   (near * 1e3, resistance, far * 1e3), gate.table_slew)


def dcalc(points: list[Point], liberty: Path, folder: Path, name: str = "ceff") -> list[Figures]:
    """OpenSTA's delay calculation of every point in one session; the session is also the read check."""
    if not points:
        return []
    made = design(points, liberty, folder, name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.v").write_text(made.verilog)
    (folder / f"{name}.spef").write_text(made.spef)
    lines, log = run_session(made.script, folder, name)
    session = parse(lines, log)
    read_check(session, log)
    extra = sorted(set(session.blocks) - set(range(len(points))))
    if extra:
        raise FanloadError(f"OpenSTA printed point {extra[0]}, which the session did not ask for (log {log})")
    return [point_figures(point, k, session.blocks.get(k), log) for k, point in enumerate(points)]
