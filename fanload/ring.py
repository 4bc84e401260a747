# ------------------------------------------------------------------------
# ring.py  Ring period from the written tables and from ngspice
# ------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import characterize as ch
from . import deck, interp, kit, netlist, ngspice, verify
from .model import Arc, Cell, CellView, FanloadError, PgPin, Pin, Table

TRANSITION_STEP  = 1e-4      # ns, the fixed point stops when every transition moves less
MAX_PASSES       = 50        # passes around the ring before the fixed point fails
START_PERIODS    = 3         # predicted periods of start-up
RUN_PERIODS      = 15        # predicted periods run after the start-up
FIRST_CROSSING   = 3         # rising crossings that open and close cycles 3 to 12
LAST_CROSSING    = 13
CROSSINGS        = 20        # rising crossings measured
STEPS_PER_PERIOD = 500       # largest time step is the predicted period over this
BOUND_PCT        = 10.0      # a whole timed path against ngspice (specification)

PROBE            = "n1"
SUPPLY_TYPES     = ("primary_power", "backup_power")
HIGH_TYPES       = ("primary_power", "backup_power", "nwell")


# ------------------------------------------------------------------------
# Command-line values
# ------------------------------------------------------------------------

def capacitance(text: str, option: str) -> float:
    """One capacitance in fF, a bare number or with a SPICE suffix (2f, 0.01p)."""
    try:
        value = netlist.scaled(text, 1e15)
    except ValueError as error:
        raise FanloadError(f"{option}: {error}") from None
    if not math.isfinite(value) or value < 0:
        raise FanloadError(f"{option}: {text.strip()!r} must be zero or positive")
    return value


def wires(text: str) -> list[float]:
    """The --wire list in fF, each value once."""
    values = [capacitance(part, "--wire") for part in text.split(",")]
    if len(set(values)) != len(values):
        raise FanloadError(f"--wire {text!r} names a value twice")
    return values


def stage_count(stages: int | None) -> int:
    if stages is None:
        raise FanloadError("a ring needs --stages N, an odd count of at least 3")
    if stages < 3 or stages % 2 == 0:
        raise FanloadError(f"--stages {stages}: a ring of inverting stages needs an odd count of at least 3")
    return stages


# ------------------------------------------------------------------------
# Tables of one cell as the ring reads them
# ------------------------------------------------------------------------

@dataclass
class RingTables:
    cell:             str
    input:            str
    output:           str
    cell_rise:        Table
    cell_fall:        Table
    rise_transition:  Table
    fall_transition:  Table
    rise_power:       Table | None
    fall_power:       Table | None
    rise_capacitance: float           # pF, of the input
    fall_capacitance: float
    rails:            dict[str, str] = field(default_factory=dict)   # pg_pin -> pg_type
    source:           str = ""


def read_table(group, where: str) -> Table:
    """One written table with its own indices, checked for interpolation."""
    index_1 = verify.index_values(group, "index_1", where)
    index_2 = verify.index_values(group, "index_2", where)
    try:
        values = group.get_array("values").tolist()
    except Exception as error:
        raise FanloadError(f"unparsed values in {where}: {error}") from None
    table = Table(index_1, index_2, values)
    interp.check(table)
    return table


def capacitance_of(group, key: str, where: str) -> float:
    """A positive capacitance attribute of a pin group, in pF."""
    if key not in group:
        raise FanloadError(f"{key} missing in {where}")
    try:
        value = float(verify.text_value(group[key]))
    except ValueError:
        raise FanloadError(f"unparsed {key} in {where}") from None
    if not math.isfinite(value) or value <= 0:
        raise FanloadError(f"{key} of {where} is {value}, not a positive capacitance")
    return value


def delay_tables(timing, arc: str, where: str) -> dict[str, Table]:
    """cell_rise, cell_fall, rise_transition and fall_transition of one timing group, each exactly once."""
    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        found = timing.get_groups(kind)
        if len(found) != 1:
            raise FanloadError(f"{where}: the arc {arc} has {len(found)} {kind} tables")
        tables[kind] = read_table(found[0], f"{kind} of {arc} of {where}")
    return tables


def read_tables(path: Path, cell: str) -> RingTables:
    """The one arc of a cell of one input and one output, read from a written Liberty file."""
    path = Path(path)
    names = [cell] if cell.startswith(kit.LIBRARY + "__") else [cell, kit.full_name(cell)]
    group = verify.written_cell(path, names)
    cell = verify.text_value(group.args[0])
    where = f"{cell} in {path}"

    pins = {verify.text_value(pin.args[0]): pin for pin in group.get_groups("pin")}
    directions = {name: verify.text_value(pin["direction"]) if "direction" in pin else ""
                  for name, pin in pins.items()}
    inputs = sorted(name for name, direction in directions.items() if direction == "input")
    outputs = sorted(name for name, direction in directions.items() if direction == "output")
    if len(outputs) != 1:
        raise FanloadError(f"{cell} has outputs {', '.join(outputs) or 'none'}; a ring takes a cell of one output")
    if len(inputs) != 1:
        raise FanloadError(f"{cell} has inputs {', '.join(inputs) or 'none'}; a ring takes a cell of one input")
    input_pin, output = inputs[0], outputs[0]

    timings = [timing for timing in pins[output].get_groups("timing")
               if "related_pin" in timing and verify.text_value(timing["related_pin"]) == input_pin]
    if len(timings) != 1:
        raise FanloadError(f"{where}: {len(timings)} timing groups {input_pin}->{output}; a ring takes one")
    timing = timings[0]
    sense = verify.text_value(timing["timing_sense"]) if "timing_sense" in timing else ""
    if sense != "negative_unate":
        raise FanloadError(f"{cell}: the arc {input_pin}->{output} is {sense or 'without a timing_sense'}; "
                           f"a ring of one cell needs a negative_unate arc")

    tables = delay_tables(timing, f"{input_pin}->{output}", where)
    for power in pins[output].get_groups("internal_power"):
        if "related_pin" in power and verify.text_value(power["related_pin"]) == input_pin:
            for kind in ("rise_power", "fall_power"):
                for found in power.get_groups(kind):
                    tables[kind] = read_table(found, f"{kind} of {input_pin}->{output} of {where}")

    rails = {verify.text_value(pg.args[0]): verify.text_value(pg["pg_type"]) if "pg_type" in pg else ""
             for pg in group.get_groups("pg_pin")}
    at = f"pin {input_pin} of {where}"
    return RingTables(cell, input_pin, output, tables["cell_rise"], tables["cell_fall"],
                      tables["rise_transition"], tables["fall_transition"], tables.get("rise_power"),
                      tables.get("fall_power"), capacitance_of(pins[input_pin], "rise_capacitance", at),
                      capacitance_of(pins[input_pin], "fall_capacitance", at), rails, str(path))


# ------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------

EDGES = ("rise", "fall")


@dataclass
class StageEdge:
    """One stage's output edge at the fixed point."""
    stage:       int
    edge:        str          # output edge
    transition_in: float      # ns
    load:        float        # pF
    delay:       float        # ns
    transition:  float        # ns
    energy:      float | None # pJ, internal
    outside:     list[str]    # tables read past their indices


@dataclass
class Prediction:
    wire:    float            # fF
    load:    float            # fF
    vdd:     float
    passes:  int
    stages:  list[dict[str, StageEdge]]

    @property
    def period(self) -> float:
        """ps, every stage's rise and fall delay."""
        return sum(item.delay for stage in self.stages for item in stage.values()) * 1e3

    @property
    def energy(self) -> float | None:
        """pJ per period from the supplies: internal energy of every arc and C V^2 of every rising net."""
        total = 0.0
        for stage in self.stages:
            for item in stage.values():
                if item.energy is None:
                    return None
                total += item.energy
            total += stage["rise"].load * self.vdd ** 2
        return total

    @property
    def power(self) -> float | None:
        """uW at the predicted frequency."""
        energy = self.energy
        return None if energy is None else energy / (self.period * 1e-3) * 1e3

    @property
    def outside(self) -> list[str]:
        return [f"stage {item.stage + 1} {item.edge}: {text}"
                for stage in self.stages for item in stage.values() for text in item.outside]


def outside_notes(table: Table, kind: str, x: float, y: float) -> list[str]:
    """Each axis a lookup leaves, named as an extrapolation."""
    found = []
    if x < table.index_1[0] or x > table.index_1[-1]:
        found.append(f"{kind} extrapolated to transition {x:.6g} ns outside index_1 "
                     f"{table.index_1[0]:g} to {table.index_1[-1]:g} ns")
    if y > table.index_2[-1]:
        found.append(f"{kind} extrapolated to load {y:.6g} pF past the last index_2 {table.index_2[-1]:g} pF")
    elif y < table.index_2[0]:
        found.append(f"{kind} extrapolated to load {y:.6g} pF below the first index_2 {table.index_2[0]:g} pF")
    return found


def stage_loads(stages: list[RingTables], wire: float, load: float) -> list[dict[str, float]]:
    """pF each stage drives per output edge: the next stage's input capacitance for that edge, wire and load."""
    extra = (wire + load) * 1e-3
    loads = []
    for k in range(len(stages)):
        after = stages[(k + 1) % len(stages)]
        loads.append({"rise": after.rise_capacitance + extra, "fall": after.fall_capacitance + extra})
    return loads


def fixed_point(stages: list[RingTables], loads: list[dict[str, float]],
                start: float | None = None) -> tuple[list[dict[str, float]], int]:
    """Output transitions (ns) of every stage and edge, each stage taking its input edge from the one before."""
    count = len(stages)
    first = stages[0].rise_transition.index_1[0] if start is None else start
    transitions = [{edge: first for edge in EDGES} for _ in range(count)]
    for number in range(1, MAX_PASSES + 1):
        moved = 0.0
        for k in range(count):
            for edge in EDGES:
                # an inverting stage's output edge follows the opposite edge of the net before it
                given = transitions[k - 1][ch.opposite(edge)]
                table = getattr(stages[k], f"{edge}_transition")
                found = interp.lookup(table, given, loads[k][edge])
                if not math.isfinite(found) or found <= 0:
                    raise FanloadError(f"{stages[k].cell} stage {k + 1}: the {edge}_transition table gives "
                                       f"{found:g} ns at {given:g} ns and {loads[k][edge]:g} pF")
                moved = max(moved, abs(found - transitions[k][edge]))
                transitions[k][edge] = found
        if moved < TRANSITION_STEP:
            return transitions, number
    raise FanloadError(f"the transitions around the ring of {stages[0].cell} still moved by {moved * 1e3:.3g} ps "
                       f"after {MAX_PASSES} passes; the fixed point was not reached")


def predict(stages: list[RingTables], wire: float, load: float, vdd: float) -> Prediction:
    """Period and power of the ring from the tables at the transitions' fixed point."""
    loads = stage_loads(stages, wire, load)
    transitions, passes = fixed_point(stages, loads)
    found = []
    for k, tables in enumerate(stages):
        entry = {}
        for edge in EDGES:
            given = transitions[k - 1][ch.opposite(edge)]
            cap = loads[k][edge]
            delay_table = getattr(tables, f"cell_{edge}")
            transition_table = getattr(tables, f"{edge}_transition")
            power_table = getattr(tables, f"{edge}_power")
            outside = outside_notes(delay_table, f"cell_{edge}", given, cap)
            outside += outside_notes(transition_table, f"{edge}_transition", given, cap)
            energy = None
            if power_table is not None:
                energy = interp.lookup(power_table, given, cap)
                outside += outside_notes(power_table, f"{edge}_power", given, cap)
            entry[edge] = StageEdge(k, edge, given, cap, interp.lookup(delay_table, given, cap),
                                    transitions[k][edge], energy, outside)
        found.append(entry)
    return Prediction(wire, load, vdd, passes, found)


# ------------------------------------------------------------------------
# Cell in the deck
# ------------------------------------------------------------------------

@dataclass
class RingCell:
    name:     str
    ports:    list[str]
    text:     str
    path:     str
    devices:  list
    rails:    dict[str, float]      # supply port -> V
    supplies: list[str]             # ports whose charge is the ring's power
    input:    str
    output:   str
    corner:   kit.Corner
    conds:    ch.Conditions

    def cell(self) -> Cell:
        return Cell(self.name, self.ports, self.devices, self.text, self.path)


def kit_cell(tables: RingTables, corner_name: str, netlist_path=None) -> RingCell:
    """The cell's own netlist with its rails at the corner's supply, as the written pg_pins type them."""
    from . import liberty

    corner = kit.corner(corner_name)
    conds = ch.conditions(liberty.header(corner_name), corner.vdd)
    cell = netlist.read_cell(tables.cell, netlist_path)
    rails = {name: (corner.vdd if pg_type in HIGH_TYPES else 0.0) for name, pg_type in tables.rails.items()}
    others = sorted(set(cell.ports) - set(rails) - {tables.input, tables.output})
    if others:
        raise FanloadError(f"{cell.name}: ports {', '.join(others)} are neither the arc's pins nor pg_pins of "
                           f"{tables.source}")
    supplies = sorted(name for name, pg_type in tables.rails.items() if pg_type in SUPPLY_TYPES)
    if not supplies:
        raise FanloadError(f"{cell.name}: no primary_power or backup_power pg_pin in {tables.source}")
    return RingCell(cell.name, cell.ports, cell.text, cell.path, cell.devices, rails, supplies,
                    tables.input, tables.output, corner, conds)


# ------------------------------------------------------------------------
# Direct run
# ------------------------------------------------------------------------

def measurements(probe: str, v_mid: float, supplies: list[str]) -> tuple[str, list[str]]:
    """Control lines that measure the rising crossings, the period over cycles 3 to 12 and the supply charge."""
    lines, names = [], []
    for k in range(1, CROSSINGS + 1):
        lines += [f"meas tran rise_{k} when v({probe})={v_mid:.6g} rise={k}", f'echo "rise_{k} = $&rise_{k}"']
        names.append(f"rise_{k}")
    lines += [f"meas tran period trig v({probe}) val={v_mid:.6g} rise={FIRST_CROSSING} "
              f"targ v({probe}) val={v_mid:.6g} rise={LAST_CROSSING}",
              'echo "period = $&period"']
    names.append("period")
    # supply charge from the start, read at the two crossings, so a short run leaves no bad range
    for supply in supplies:
        lines.append(f"let charge_{supply} = integ(i(V{supply}))")
        for name, crossing in (("start", FIRST_CROSSING), ("end", LAST_CROSSING)):
            lines += [f"meas tran q{supply}_{name} find charge_{supply} when v({probe})={v_mid:.6g} rise={crossing}",
                      f'echo "q{supply}_{name} = $&q{supply}_{name}"']
            names.append(f"q{supply}_{name}")
    return "\n".join(lines), names


@dataclass
class Measured:
    period:    float         # ps, cycles 3 to 12
    power:     float         # uW, every supply over the same cycles
    crossings: int           # rising crossings reached

    @property
    def energy(self) -> float:
        """fJ per period."""
        return self.power * self.period * 1e-3


def read_measurements(results: dict, supplies: list[str], vdd: float, where: str) -> Measured:
    """Period and power of one run; fewer crossings than cycles 3 to 12 need fail."""
    times = [results.get(f"rise_{k}") for k in range(1, CROSSINGS + 1)]
    reached = 0
    for time in times:
        if time is None:
            break
        reached += 1
    if reached < LAST_CROSSING:
        raise FanloadError(f"{where}: the ring reached {reached} rising crossings of {PROBE}, fewer than the "
                           f"{LAST_CROSSING} that cycles {FIRST_CROSSING} to {LAST_CROSSING - 1} need")
    cycles = LAST_CROSSING - FIRST_CROSSING
    span = results.get("period")
    ends = [(results.get(f"q{supply}_start"), results.get(f"q{supply}_end")) for supply in supplies]
    if span is None or not span > 0 or any(None in pair for pair in ends):
        raise FanloadError(f"{where}: the period or a supply charge over cycles {FIRST_CROSSING} to "
                           f"{LAST_CROSSING - 1} was not measured")
    expected = times[LAST_CROSSING - 1] - times[FIRST_CROSSING - 1]
    if abs(span - expected) > 1e-3 * expected:
        raise FanloadError(f"{where}: the measured span {span:g} s disagrees with its crossings ({expected:g} s)")
    power = -vdd * sum(end - start for start, end in ends) / span
    return Measured(span / cycles * 1e12, power * 1e6, reached)


def ring_run(cell: RingCell, stages: int, wire: float, load: float, predicted: float) -> ngspice.Run:
    """One ngspice deck of the ring at one wire value; predicted is the period in ps that sizes the run."""
    vdd = cell.conds.vdd
    nets = [f"n{k}" for k in range(1, stages + 1)]
    lines = []
    for k in range(stages):
        given = {cell.input: nets[k], cell.output: nets[(k + 1) % stages]}
        lines.append(f"X{k + 1} {' '.join(given.get(port, port) for port in cell.ports)} {cell.name}")
    for k, net in enumerate(nets):
        if wire > 0:
            lines.append(f"CW{k + 1} {net} 0 {wire:.6g}f")
        if load > 0:
            lines.append(f"CL{k + 1} {net} 0 {load:.6g}f")
    sources = [f"V{name:<8} {name:<8} 0 {voltage:g}" for name, voltage in cell.rails.items()]
    initial = " ".join(f"v({net})={0 if k % 2 == 0 else vdd:g}" for k, net in enumerate(nets))
    step = predicted * 1e-12 / STEPS_PER_PERIOD
    text, names = measurements(PROBE, cell.conds.output_mid * vdd, cell.supplies)
    deck_text = deck.render("ring.sp", cell.corner, cell.cell(), {
        "count": stages, "cellname": cell.name, "wire": f"{wire:g}", "load": f"{load:g}",
        "sources": "\n".join(sources), "stages": "\n".join(lines), "initial": initial,
        "tstep": f"{step:.6e}", "tmax": f"{step:.6e}",
        "tstop": f"{(START_PERIODS + RUN_PERIODS) * predicted * 1e-12:.6e}",
        "measurements": text,
    })
    name = f"{cell.corner.name}/{cell.name}/ring_{stages}_wire{wire:g}_load{load:g}"
    return ngspice.Run(name=name, deck=deck_text, expects=names, may_miss=["rise_*", "period", "q*"])


# ------------------------------------------------------------------------
# Study inverter
# ------------------------------------------------------------------------

INDEX_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"

# Ring of the study at 10 fF per net: wire in fF -> period in ps, a comparison and never a pass mark
STUDY_PERIODS  = {0.0: 862.0, 2.0: 994.0, 5.0: 1191.0, 10.0: 1520.0}
STUDY_SLOPE    = 65.8       # ps/fF
STUDY_LOAD     = 10.0       # fF per net
STUDY_POWER    = 247.0      # uW at no wire
STUDY_HAND     = 685.0      # ps, the study's hand estimate at no wire, 21 % short


def study_view(name: str, ports: list[str]) -> CellView:
    supply, given, output = ports
    return CellView(
        cell=name, inputs=[given], outputs=[output],
        pins={given: Pin(given, "input"), output: Pin(output, "output")},
        pg_pins={supply: PgPin(supply, "primary_power")},
        functions={output: f"!{given}"}, truth={},
        arcs=[Arc(output, given, "combinational", "negative_unate", "")])


def study_tables(corner_name: str, lib_path: Path, jobs: int | None = None) -> tuple[RingTables, RingCell]:
    """Tables of the study inverter on the indices of the written clkinvkapwr_1, at the study's conditions."""
    from . import drive, liberty, switch

    cell = netlist.read_cell(drive.STUDY_CELL, drive.STUDY_FILE)
    if cell.ports != drive.STUDY_PORTS:
        raise FanloadError(f"{cell.path}: {cell.name} has ports {' '.join(cell.ports)}, "
                           f"expected {' '.join(drive.STUDY_PORTS)}")
    corner = drive.STUDY_CORNER
    supply, given, output = cell.ports
    conds = ch.conditions(liberty.header(corner_name), corner.vdd)
    index = read_tables(lib_path, INDEX_CELL)
    view = study_view(cell.name, cell.ports)
    job = ch.Job(cell, view, corner, conds, switch.cell_on_current(corner, [cell]))

    # delay, transition and energy on the written grid of each output edge
    edges = {edge: ch.ArcEdge(f"{given}->{output}", output, given, edge, ch.opposite(edge), ()) for edge in EDGES}
    grids = {edge: (getattr(index, f"cell_{edge}").index_1, getattr(index, f"cell_{edge}").index_2)
             for edge in EDGES}
    sim = ch.ArcSimulator(jobs)
    sim.measure([(job, edges[edge], ch.grid_points(*grids[edge])) for edge in EDGES], phase="study tables")
    built = {edge: ch.build_tables(sim, job, [edges[edge]], *grids[edge]) for edge in EDGES}

    # input capacitance at the first load
    run, labels = ch.pincap_run(job, given, min(grid[1][0] for grid in grids.values()))
    rise, fall = ch.pin_capacitance(ngspice.run([run], jobs=jobs, progress=False)[0], labels, conds.vdd)

    tables = RingTables(cell.name, given, output, built["rise"][0], built["fall"][0], built["rise"][1],
                        built["fall"][1], built["rise"][2], built["fall"][2], rise, fall,
                        {supply: "primary_power"}, f"{cell.path} at {corner.name}")
    ring_cell = RingCell(cell.name, cell.ports, cell.text, cell.path, cell.devices, {supply: corner.vdd},
                         [supply], given, output, corner, conds)
    return tables, ring_cell


# ------------------------------------------------------------------------
# Cases and the gate
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    cell:   str
    stages: int
    wires:  tuple[float, ...]       # fF
    load:   float = 0.0             # fF

    @property
    def study(self) -> bool:
        from . import drive
        return self.cell == drive.STUDY_CELL

    @property
    def command(self) -> str:
        name = self.cell if self.study else kit.full_name(self.cell)
        text = f"{name} --stages {self.stages} --wire {','.join(f'{wire:g}' for wire in self.wires)}"
        return text + (f" --load {self.load:g}" if self.load else "")


def settings_cases() -> list[Case]:
    """The rings of fanload.toml."""
    entries = kit.settings().get("ring", {}).get("case", [])
    if not entries:
        raise FanloadError("fanload.toml names no [[ring.case]]")
    cases = []
    for entry in entries:
        try:
            wire_text = ",".join(str(value) for value in entry["wire"])
            cases.append(Case(str(entry["cell"]), stage_count(int(entry["stages"])), tuple(wires(wire_text)),
                              capacitance(str(entry.get("load", 0)), "load")))
        except (KeyError, TypeError, ValueError) as error:
            raise FanloadError(f"fanload.toml: a [[ring.case]] is malformed ({error})") from None
    return cases


def error_pct(predicted: float, simulated: float) -> float:
    if not simulated > 0:
        raise FanloadError(f"a timed path of {simulated:g} cannot be the reference")
    return (predicted - simulated) / simulated * 100.0


def within(error: float, bound: float = BOUND_PCT) -> bool:
    return abs(error) <= bound


@dataclass
class Row:
    prediction: Prediction
    measured:   Measured

    @property
    def wire(self) -> float:
        return self.prediction.wire

    @property
    def error(self) -> float:
        return error_pct(self.prediction.period, self.measured.period)

    @property
    def ok(self) -> bool:
        return within(self.error)


def worst(rows: list[Row]) -> Row:
    if not rows:
        raise FanloadError("no ring row to judge")
    return max(rows, key=lambda row: abs(row.error))


def slope(xs: list[float], ys: list[float]) -> float | None:
    """Least-squares slope; None for fewer than two distinct points."""
    if len(xs) != len(ys):
        raise FanloadError(f"slope of {len(xs)} values against {len(ys)}")
    if len(set(xs)) < 2:
        return None
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    return (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
            / sum((x - mean_x) ** 2 for x in xs))


@dataclass
class Outcome:
    case:   Case
    cell:   RingCell
    tables: RingTables
    rows:   list[Row]

    @property
    def ok(self) -> bool:
        return all(row.ok for row in self.rows)

    def slopes(self) -> tuple[float | None, float | None]:
        wires_ff = [row.wire for row in self.rows]
        return (slope(wires_ff, [row.prediction.period for row in self.rows]),
                slope(wires_ff, [row.measured.period for row in self.rows]))

    @property
    def key(self) -> str:
        return f"fanload-ring:{self.cell.name}/{self.cell.corner.name}"


def table_file(cell: str, corner_name: str, liberty_path: Path | None = None,
               lib_dir: Path = Path("build/lib")) -> Path:
    """The given Liberty file, or the cell's written file, from which the corner library takes its group."""
    from . import liberty

    if liberty_path is not None:
        return Path(liberty_path)
    folder = Path(lib_dir) / corner_name
    if not folder.is_dir():
        raise FanloadError(f"written library not found: {folder}; fanload lib --corner {corner_name} (make lib) "
                           f"writes it")
    return liberty.cell_file(folder, kit.full_name(cell))


def evaluate(cases: list[Case], corner_name: str, liberty_path: Path | None = None, jobs: int | None = None,
             netlist_path=None, lib_dir: Path = Path("build/lib")) -> list[Outcome]:
    """Every case predicted from its tables and run in ngspice, one deck per wire value."""
    prepared = []
    for case in cases:
        if case.study:
            tables, cell = study_tables(corner_name, table_file(INDEX_CELL, corner_name, liberty_path, lib_dir),
                                        jobs)
        else:
            # A cell that the netlist lacks is named as discover names it, not as a file that fanload lib writes
            if liberty_path is None:
                netlist.read_cell(case.cell, netlist_path)
            tables = read_tables(table_file(case.cell, corner_name, liberty_path, lib_dir), case.cell)
            cell = kit_cell(tables, corner_name, netlist_path)
        predictions = [predict([tables] * case.stages, wire, case.load, cell.conds.vdd) for wire in case.wires]
        runs = [ring_run(cell, case.stages, p.wire, p.load, p.period) for p in predictions]
        prepared.append((case, cell, tables, predictions, runs))

    # longest runs first, so every worker stays busy
    runs = [run for item in prepared for run in item[4]]
    lengths = [p.period for item in prepared for p in item[3]]
    order = sorted(range(len(runs)), key=lambda k: lengths[k], reverse=True)
    results: list[dict] = [{}] * len(runs)
    for k, found in zip(order, ngspice.run([runs[k] for k in order], jobs=jobs, phase="ring")):
        results[k] = found

    outcomes, position = [], 0
    for case, cell, tables, predictions, case_runs in prepared:
        rows = []
        for prediction, run in zip(predictions, case_runs):
            measured = read_measurements(results[position], cell.supplies, cell.conds.vdd, run.name)
            rows.append(Row(prediction, measured))
            position += 1
        outcomes.append(Outcome(case, cell, tables, rows))
    return outcomes


# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

def _slope_text(value: float | None) -> str:
    return "-" if value is None else f"{value:.1f}"


def _power_text(value: float | None) -> str:
    return "-" if value is None else f"{value:.1f}"


def case_title(outcome: Outcome) -> str:
    case = outcome.case
    return (f"{outcome.cell.name}, {case.stages} stages, load {case.load:g} fF per net, at {outcome.cell.corner.name} "
            f"({outcome.cell.corner.library} {outcome.cell.corner.models}, {outcome.cell.corner.temp:g} C, "
            f"{outcome.cell.conds.vdd:g} V)")


ROW_HEADER = ["wire fF", "predicted ps", "ngspice ps", "error %", f"within {BOUND_PCT:g} %", "passes",
              "crossings", "predicted uW", "ngspice uW"]


def row_cells(outcome: Outcome, row: Row) -> list[str]:
    cells = [f"{row.wire:g}", f"{row.prediction.period:.1f}", f"{row.measured.period:.1f}", f"{row.error:+.2f}",
             "yes" if row.ok else "no", f"{row.prediction.passes}", f"{row.measured.crossings}",
             _power_text(row.prediction.power), f"{row.measured.power:.1f}"]
    if outcome.case.study:
        study = STUDY_PERIODS.get(row.wire) if outcome.case.load == STUDY_LOAD else None
        cells.append("-" if study is None else f"{study:g}")
    return cells


def header_cells(outcome: Outcome) -> list[str]:
    return ROW_HEADER + (["study ps"] if outcome.case.study else [])


def extrapolations(outcome: Outcome) -> list[str]:
    found = []
    for row in outcome.rows:
        for text in dict.fromkeys(row.prediction.outside):
            found.append(f"wire {row.wire:g} fF, {text}")
    return found


def text_report(outcomes: list[Outcome]) -> str:
    lines = []
    for outcome in outcomes:
        header = header_cells(outcome)
        rows = [row_cells(outcome, row) for row in outcome.rows]
        widths = [max(len(text) for text in column) for column in zip(header, *rows)]
        lines += [case_title(outcome), f"tables from {outcome.tables.source}",
                  "  ".join(text.rjust(width) for text, width in zip(header, widths))]
        lines += ["  ".join(text.rjust(width) for text, width in zip(cells, widths)) for cells in rows]
        predicted, simulated = outcome.slopes()
        lines.append(f"slope of period against wire: predicted {_slope_text(predicted)} ps/fF, "
                     f"ngspice {_slope_text(simulated)} ps/fF"
                     + (f", study {STUDY_SLOPE:g} ps/fF" if outcome.case.study else ""))
        bad = worst(outcome.rows)
        lines.append(f"worst: wire {bad.wire:g} fF, {bad.error:+.2f} % against ngspice "
                     f"({'within' if bad.ok else 'past'} {BOUND_PCT:g} %)")
        lines += [f"extrapolation: {text}" for text in extrapolations(outcome)]
        lines += [f"miss: {outcome.key} wire {row.wire:g} fF: predicted {row.prediction.period:.1f} ps, ngspice "
                  f"{row.measured.period:.1f} ps, {row.error:+.2f} %" for row in outcome.rows if not row.ok]
        lines.append("")
    return "\n".join(lines).rstrip()


def to_json(outcome: Outcome) -> dict:
    predicted, simulated = outcome.slopes()
    return {
        "cell": outcome.cell.name, "corner": outcome.cell.corner.name, "stages": outcome.case.stages,
        "load_ff": outcome.case.load, "bound_pct": BOUND_PCT, "ok": outcome.ok,
        "input_capacitance_pf": {"rise": outcome.tables.rise_capacitance, "fall": outcome.tables.fall_capacitance},
        "slope_ps_per_ff": {"predicted": predicted, "ngspice": simulated},
        "rows": [{
            "wire_ff": row.wire, "period_ps": {"predicted": row.prediction.period, "ngspice": row.measured.period},
            "error_pct": row.error, "ok": row.ok, "passes": row.prediction.passes,
            "crossings": row.measured.crossings,
            "power_uw": {"predicted": row.prediction.power, "ngspice": row.measured.power},
            "energy_fj": {"predicted": None if row.prediction.energy is None else row.prediction.energy * 1e3,
                          "ngspice": row.measured.energy},
            "stages": [{edge: {"transition_in_ns": item.transition_in, "load_pf": item.load,
                               "delay_ns": item.delay, "transition_ns": item.transition, "energy_pj": item.energy}
                        for edge, item in stage.items()} for stage in row.prediction.stages],
            "extrapolations": list(dict.fromkeys(row.prediction.outside)),
        } for row in outcome.rows],
    }


def rst(outcomes: list[Outcome], command: str) -> str:
    from . import drive
    from .report import list_table, literal

    def table(header: list[str], rows: list[list[str]]) -> list[str]:
        return list_table(header, [[literal(text) for text in row] for row in rows])

    made = f"``{command}`` on the sources of commit {drive.source_commit()}"
    lines = [f".. Generated by {command}; do not edit.", "",
             "Ring oscillators", "================", "",
             "A ring of an odd count of one inverting cell is predicted from the Liberty that fanload wrote. Each "
             "stage drives the next stage's input capacitance for the edge it sees (rise_capacitance or "
             "fall_capacitance) plus the wire and the fixed load of its net. Its input transition is the previous "
             "stage's output transition, iterated around the ring until no transition moves by "
             f"{TRANSITION_STEP * 1e3:g} ps or more in a pass, and a ring that has not settled after "
             f"{MAX_PASSES} passes fails. Delays, transitions and internal energies are read from the tables by "
             "OpenSTA's bilinear rule, and the period is the sum of every stage's rise and fall delay. The "
             "predicted energy per period is the internal energy of every stage's two arcs plus C V^2 of every "
             "net's rising load, and the predicted power is that energy at the predicted frequency.", "",
             "The same ring is run in ngspice on the cell's own netlist, with every supply pin at the corner's "
             f"supply, alternating initial conditions and one deck per wire value. It runs for {RUN_PERIODS} "
             f"predicted periods plus a start-up of {START_PERIODS}, and the period is the time between rising "
             f"crossings {FIRST_CROSSING} and {LAST_CROSSING} of one net at the output threshold, over ten. A run "
             f"that reaches fewer than {LAST_CROSSING} rising crossings fails. The measured power is the charge "
             "of every supply (VPWR and KAPWR, or the study's vdd) over the same cycles. Each wire value is one "
             f"timed path, whose predicted period must lie within {BOUND_PCT:g} % of ngspice's (specification). "
             "Power is reported and not gated.", ""]

    # rings against ngspice
    lines += ["1 Periods", "---------", ""]
    for outcome in outcomes:
        lines += [f"The table below gives the ring of {case_title(outcome)}, made by {made}.", ""]
        lines += table(header_cells(outcome), [row_cells(outcome, row) for row in outcome.rows])
        found = extrapolations(outcome)
        if found:
            lines += ["The prediction reads past a table's indices at these points:", ""]
            lines += [f"* {literal(text)}" for text in found] + [""]
        else:
            lines += ["No lookup of this ring left its table's indices.", ""]

    # slopes, energy and power
    lines += ["2 Slopes, energy and power", "--------------------------", "",
              "The table below gives the least-squares slope of the period against the wire capacitance.", ""]
    rows = []
    for outcome in outcomes:
        predicted, simulated = outcome.slopes()
        rows.append([outcome.cell.name, _slope_text(predicted), _slope_text(simulated)])
    lines += table(["ring", "slope predicted ps/fF", "slope ngspice ps/fF"], rows)
    lines += ["The table below gives the supply energy per period and the power of every run. The predicted "
              "power takes the predicted frequency, so its error holds the period's as well as the energy's.", ""]
    rows = []
    for outcome in outcomes:
        for row in outcome.rows:
            energy = row.prediction.energy
            rows.append([outcome.cell.name, f"{row.wire:g}",
                         "-" if energy is None else f"{energy * 1e3:.1f}", f"{row.measured.energy:.1f}",
                         _power_text(row.prediction.power), f"{row.measured.power:.1f}"])
    lines += table(["ring", "wire fF", "energy predicted fJ", "energy ngspice fJ", "power predicted uW",
                    "power ngspice uW"], rows)

    # the study
    for outcome in (item for item in outcomes if item.case.study):
        predicted, simulated = outcome.slopes()
        first = outcome.rows[0]
        lines += ["3 Reference inverter study", "--------------------------", "",
                  f'The study ("{drive.STUDY_TITLE}", the ring and wire-capacitance sections) runs a ring of five '
                  f"of its inverters with {STUDY_LOAD:g} fF per net on the kit's ngspice models at 27 C. fanload "
                  "runs the same ring and predicts it from tables that it characterises for the study inverter on "
                  f"the written indices of {kit.short_name(INDEX_CELL)} at the study's conditions. The study's "
                  "figures are a comparison and never a pass mark. The table below sets them side by side.", ""]
        study_rows = [[f"period at {row.wire:g} fF wire, ps", f"{row.prediction.period:.1f}",
                       f"{row.measured.period:.1f}",
                       "-" if STUDY_PERIODS.get(row.wire) is None else f"{STUDY_PERIODS[row.wire]:g}"]
                      for row in outcome.rows]
        study_rows.append(["slope, ps/fF", _slope_text(predicted), _slope_text(simulated), f"{STUDY_SLOPE:g}"])
        study_rows.append([f"power at {first.wire:g} fF wire, uW", _power_text(first.prediction.power),
                           f"{first.measured.power:.1f}", f"{STUDY_POWER:g}" if first.wire == 0 else "-"])
        lines += table(["figure", "tables", "ngspice", "study"], study_rows)
        if first.wire == 0:
            hand = error_pct(STUDY_HAND, STUDY_PERIODS[0.0])
            lines += [f"At no wire the study's hand estimate of {STUDY_HAND:g} ps lies {hand:+.1f} % from the "
                      f"study's ring, and fanload's table prediction of {first.prediction.period:.1f} ps lies "
                      f"{first.error:+.2f} % from this ngspice run.", ""]
    return "\n".join(lines).rstrip() + "\n"
