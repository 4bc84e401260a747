# ------------------------------------------------------------------------
# discover.py  Pins, function and timing arcs of a cell
# ------------------------------------------------------------------------

from __future__ import annotations

from . import logic
from .report import columns
from .model import Arc, Cell, CellView, FanloadError, Latch, PgPin, Pin, vector_key
from .switch import SOURCED, X, Z, Evaluation, Loop, SwitchModel

SLEEP_ENABLES = ("SLEEP", "SLEEP_B")
STATE         = "IQ"
STATE_N       = "IQ_N"
EDGE_TYPES    = {"rise": "rising_edge", "fall": "falling_edge"}
ARC_ORDER     = ("combinational", "rising_edge", "falling_edge", "three_state_enable", "three_state_disable")
SENSE_ORDER   = ("positive_unate", "negative_unate", "non_unate")


def discover(cell: Cell, voltage_names: set[str], on_current: dict[str, float]) -> CellView:
    """View of a cell found from its transistors alone."""
    model = SwitchModel(cell, voltage_names, on_current)
    if not model.outputs:
        raise FanloadError(f"{cell.name} has no output: no signal port is on a channel")
    notes: list[str] = []
    findings: list[str] = []

    pg_pins = {}
    for name, pg_type in model.pg_types.items():
        used = bool(model.pg_uses(name))
        note = "" if used else "reaches no device"
        pg_pins[name] = PgPin(name, pg_type, used, note)
        if not used:
            notes.append(f"{name} ({pg_type}) reaches no device")
        findings += model.contradictions(name)
        biases = model.biases(name)
        _, well = SOURCED.get(pg_type, (None, None))
        if len(biases) > 1:
            findings.append(f"{name} ({pg_type}) sources devices in several wells ({', '.join(biases)})")
        elif biases and model.pg_types.get(biases[0]) == well:
            pg_pins[name].related_bias = biases[0]
        elif biases:
            notes.append(f"{name} ({pg_type}) sources devices whose body is {biases[0]}, not an {well} pin; "
                         f"no related_bias_pin")

    try:
        return _view(model, pg_pins, notes, findings)
    except FanloadError as error:
        if not findings:
            raise
        raise FanloadError(f"{error}; netlist findings: {'; '.join(findings)}") from None


def _view(model: SwitchModel, pg_pins: dict[str, PgPin], notes: list[str], findings: list[str]) -> CellView:
    cell = model.cell
    pins = {name: Pin(name, "input") for name in model.inputs}
    pins.update({name: Pin(name, "output") for name in model.outputs})
    for name, pin in pins.items():
        pin.related_power, pin.related_ground = related_rails(model, name)
    for name in model.outputs:
        pins[name].power_down_function = f"(!{pins[name].related_power}+{pins[name].related_ground})"

    loops = holding_loops(model)
    latch = None
    if loops:
        latch, functions, truth, arcs = find_latch(model, loops)
        is_isolation = latch_isolation(model, latch, pins, notes)
    else:
        truth = truth_tables(model)
        functions = {}
        for output in model.outputs:
            functions[output], pins[output].three_state = output_function(model, output, truth[output])
        arcs = [arc for output in model.outputs for arc in find_arcs(model.inputs, output, truth[output])]
        is_isolation = find_isolation(model, truth, pins, notes)

    always_on = any(model.pg_types.get(pins[output].related_power) == "backup_power"
                    for output in model.outputs)
    return CellView(cell.name, list(model.inputs), list(model.outputs), pins, pg_pins, functions,
                    truth, arcs, is_isolation=is_isolation, always_on=always_on, latch=latch,
                    notes=notes, findings=findings)


# ------------------------------------------------------------------------
# Truth tables
# ------------------------------------------------------------------------

def holding_loops(model: SwitchModel) -> list[Loop]:
    held = set()
    for vector in logic.vectors(model.inputs):
        held.update(model.evaluate(vector).held)
    return [loop for loop in model.loops if loop.state in held]


def truth_tables(model: SwitchModel) -> dict[str, dict[str, int | str]]:
    tables: dict[str, dict[str, int | str]] = {output: {} for output in model.outputs}
    for vector in logic.vectors(model.inputs):
        evaluation = model.evaluate(vector)
        key = vector_key(vector)
        for output in model.outputs:
            value = evaluation.values[output]
            if value == X:
                raise _undecided(model, evaluation, output, key)
            tables[output][key] = value
    return tables


def output_function(model: SwitchModel, output: str, table: dict[str, int | str]) -> tuple[str, str]:
    """Function and three_state condition of an output."""
    every = list(logic.vectors(model.inputs))
    floating = [vector for vector in every if table[vector_key(vector)] == Z]
    if len(floating) == len(every):
        raise FanloadError(f"{model.cell.name} output {output} floats for every input vector: nothing drives it")
    ones = [vector for vector in every if table[vector_key(vector)] == 1]
    function = logic.minimise_vectors(model.inputs, ones, floating)
    three_state = logic.minimise_vectors(model.inputs, floating) if floating else ""
    return function, three_state


def _undecided(model: SwitchModel, evaluation: Evaluation, output: str, key: str,
               role: str = "output") -> FanloadError:
    fight = evaluation.fights.get(output)
    if fight is None:
        observed = [net for component in model.components for net in component.outputs]
        fight = next((evaluation.fights[net] for net in observed if net in evaluation.fights), None)
    if fight is None:
        return FanloadError(f"{model.cell.name} {role} {output} is undecided at {key} with no fight")
    return FanloadError(f"{model.cell.name} fights on {fight.net} at {key}: {fight.describe()}; "
                        f"{role} {output} is X")


# ------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------

def find_arcs(inputs: list[str], output: str, table: dict[str, int | str]) -> list[Arc]:
    arcs = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        groups: dict[tuple[str, str], list[dict[str, int]]] = {}
        for side in logic.vectors(others):
            low = table[vector_key(_with(inputs, side, pin, 0))]
            high = table[vector_key(_with(inputs, side, pin, 1))]
            if low == high:
                continue
            if Z not in (low, high):
                kinds = [("combinational", "positive_unate" if high == 1 else "negative_unate")]
            else:
                # The sense of an enable or disable arc is the edge of the pin that causes it.
                kinds = [("three_state_enable" if low == Z else "three_state_disable", "positive_unate"),
                         ("three_state_enable" if high == Z else "three_state_disable", "negative_unate")]
            for kind in kinds:
                groups.setdefault(kind, []).append(side)
        for (timing_type, sense), sides in sorted(groups.items(), key=_arc_rank):
            when = logic.minimise_vectors(others, sides) if others else ""
            arcs.append(Arc(output, pin, timing_type, sense, when, sides))
    return arcs


def _arc_rank(item) -> tuple[int, int]:
    (timing_type, sense), _ = item
    return ARC_ORDER.index(timing_type), SENSE_ORDER.index(sense)


def _with(inputs: list[str], side: dict[str, int], pin: str, value: int) -> dict[str, int]:
    return {name: (value if name == pin else side[name]) for name in inputs}


# ------------------------------------------------------------------------
# Latches
# ------------------------------------------------------------------------

class _Settled:
    """Outputs and stored net of every input vector from either stored value."""

    def __init__(self, model: SwitchModel, loop: Loop):
        self.outputs: dict[tuple[str, int], dict[str, int]] = {}
        self.stored: dict[tuple[str, int], int] = {}
        self.held: dict[str, bool] = {}
        for vector in logic.vectors(model.inputs):
            key = vector_key(vector)
            for start in (0, 1):
                evaluation = model.evaluate(vector, {loop.state: start})
                stored = evaluation.values[loop.state]
                if stored not in (0, 1):
                    raise _undecided(model, evaluation, loop.state, f"{key} {loop.state}={start}", "stored net")
                for output in model.outputs:
                    value = evaluation.values[output]
                    if value == X:
                        raise _undecided(model, evaluation, output, f"{key} {loop.state}={start}")
                    if value == Z:
                        raise FanloadError(f"{model.cell.name} output {output} floats at {key}: three-state "
                                           f"outputs of a latch are not supported yet")
                self.outputs[key, start] = {output: evaluation.values[output] for output in model.outputs}
                self.stored[key, start] = stored
                self.held[key] = loop.state in evaluation.held

    def after(self, vector: dict[str, int], start: int) -> tuple[dict[str, int], int]:
        key = vector_key(vector)
        return self.outputs[key, start], self.stored[key, start]


def find_latch(model: SwitchModel, loops: list[Loop]) -> tuple[Latch, dict, dict, list[Arc]]:
    name = model.cell.name
    if len(loops) > 1:
        described = "; ".join(", ".join(loop.nets) for loop in loops)
        raise FanloadError(f"{name} has {len(loops)} storage loops that hold ({described}): "
                           f"cells with more than one are not supported yet")
    loop = loops[0]
    nets = ", ".join(loop.nets)
    settled = _Settled(model, loop)
    every = list(logic.vectors(model.inputs))
    driven = [vector for vector in every if not settled.held[vector_key(vector)]]
    if not driven:
        raise FanloadError(f"storage loop through {nets} of {name} holds for every input vector: it has no enable")

    enable, level = _single_pin(model.inputs, every, lambda vector: vector in driven)
    if enable is None:
        text = logic.minimise_vectors(model.inputs, driven)
        raise FanloadError(f"storage loop through {nets} of {name} is driven where {text}; "
                           f"only a latch enabled by one pin is supported")

    # IQ takes the polarity that makes data_in the data pin itself.
    data, polarity = _single_pin([pin for pin in model.inputs if pin != enable], driven,
                                 lambda vector: settled.after(vector, 0)[1] == 1)
    if data is None:
        text = logic.minimise_vectors(model.inputs, [vector for vector in driven
                                                     if settled.after(vector, 0)[1] == 1],
                                      [vector for vector in every if vector not in driven])
        raise FanloadError(f"storage loop through {nets} of {name} stores {loop.state} = {text} while driven; "
                           f"only a latch that follows one input is supported")
    inverted = polarity == 0
    latch = Latch(STATE, STATE_N, enable if level else f"!{enable}", data, loop.state, inverted)

    functions, truth = {}, {}
    names = model.inputs + [STATE]
    for output in model.outputs:
        ones, free, table = [], [], {}
        for vector in every:
            held = vector not in driven
            for state in (0, 1):
                values, _ = settled.after(vector, state ^ inverted)
                point = {**vector, STATE: state}
                table[vector_key(point)] = values[output]
                if not held and state != vector[data]:
                    free.append(point)
                elif values[output] == 1:
                    ones.append(point)
        function = logic.minimise_vectors(names, ones, free)
        functions[output] = STATE_N if function == f"(!{STATE})" else function
        truth[output] = table

    arcs = latch_arcs(model, settled, latch, enable, level, functions)
    return latch, functions, truth, arcs


def _single_pin(inputs: list[str], vectors: list[dict[str, int]], test) -> tuple[str | None, int]:
    """Input and level that alone decide test over the vectors."""
    for pin in inputs:
        for level in (1, 0):
            if all(test(vector) == (vector[pin] == level) for vector in vectors):
                return pin, level
    return None, 0


def latch_arcs(model: SwitchModel, settled: _Settled, latch: Latch, enable: str, level: int,
               functions: dict[str, str]) -> list[Arc]:
    name = model.cell.name
    opening = "rise" if level else "fall"
    closing = "fall" if level else "rise"
    arcs: list[Arc] = []
    for output in model.outputs:
        for pin in model.inputs:
            others = [other for other in model.inputs if other != pin]
            events: dict[str, list[tuple[dict, int]]] = {}
            edges = set()
            for side in logic.vectors(others):
                for state in (0, 1):
                    for before in (0, 1):
                        first = _with(model.inputs, side, pin, before)
                        second = _with(model.inputs, side, pin, 1 - before)
                        start = state ^ latch.inverted
                        old, stored = settled.after(first, start)
                        new, _ = settled.after(second, stored)
                        if old[output] == new[output]:
                            continue
                        edge = "rise" if before == 0 else "fall"
                        edges.add(edge)
                        sense = "positive_unate" if new[output] == 1 - before else "negative_unate"
                        events.setdefault(sense, []).append((side, state))
            if not events:
                continue

            if pin == enable:
                if closing in edges:
                    raise FanloadError(f"{name}: the closing edge of latch enable {pin} moves {output}; "
                                       f"only a latch whose output holds on closing is supported")
                vectors = _unique({**side, STATE: state} for sense in events for side, state in events[sense])
                arcs.append(Arc(output, pin, EDGE_TYPES[opening], "non_unate", "", vectors))
                continue

            for sense in SENSE_ORDER:
                if sense not in events:
                    continue
                pairs = events[sense]
                sides = _unique(side for side, _ in pairs)
                if all((side, state) in pairs for side in sides for state in (0, 1)):
                    when = logic.minimise_vectors(others, sides) if others else ""
                    arcs.append(Arc(output, pin, "combinational", sense, when, sides))
                else:
                    points = _unique({**side, STATE: state} for side, state in pairs)
                    when = logic.minimise_vectors(others + [STATE], points)
                    arcs.append(Arc(output, pin, "combinational", sense, when, points))

    closing_type = "falling" if closing == "fall" else "rising"
    for kind in ("setup", "hold"):
        arcs.append(Arc(latch.data_in, enable, f"{kind}_{closing_type}", "", ""))
    stored = [output for output in model.outputs if functions[output] == STATE_N
              or STATE in logic.parse(functions[output]).names()]
    arcs.append(Arc(enable, enable, "min_pulse_width", "", "", related_output_pin=stored[0] if stored else "",
                    pulse="high" if level else "low"))
    return arcs


def _unique(items) -> list[dict]:
    found: list[dict] = []
    for item in items:
        if item not in found:
            found.append(item)
    return found


def latch_isolation(model: SwitchModel, latch: Latch, pins: dict[str, Pin], notes: list[str]) -> bool:
    enable = latch.enable.lstrip("!")
    pins[enable].clock = True
    if enable not in SLEEP_ENABLES:
        return False

    # The name gives the level that isolates, and the latch must hold there.
    asserted = sleep_level(enable)
    holding = 0 if latch.enable == enable else 1
    if asserted != holding:
        notes.append(f"{enable} is named as a sleep enable but the latch is transparent while it is {asserted}; "
                     f"no isolation pins are marked")
        return False
    for state in (0, 1):
        vector = {name: (asserted if name == enable else X) for name in model.inputs}
        evaluation = model.evaluate(vector, {latch.net: state ^ latch.inverted})
        if evaluation.values[latch.net] != state ^ latch.inverted:
            notes.append(f"the latch does not hold {latch.state}={state} while {enable} is {asserted} with the "
                         f"other inputs at X; no isolation pins are marked")
            return False
    pins[enable].isolation = "enable"
    pins[enable].asserted = asserted
    pins[latch.data_in].isolation = "data"
    notes.append(f"{enable} taken as the isolation enable by pin name; "
                 f"the latch holds {', '.join(model.outputs)} while {enable} is {asserted}")
    return True


# ------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------

def related_rails(model: SwitchModel, net: str) -> tuple[str, str]:
    if net in model.driver:
        components = [model.components[model.driver[net]]]
    else:
        indices = sorted({model.driver[device.drain if device.drain in model.driver else device.source]
                          for device in model.gate_loads[net]
                          if device.drain in model.driver or device.source in model.driver})
        components = [model.components[index] for index in indices]

    power, ground = set(), set()
    for component in components:
        found_power, found_ground = model.rails_of(component)
        power.update(found_power)
        ground.update(found_ground)
    return _single(model, net, "power", power), _single(model, net, "ground", ground)


def _single(model: SwitchModel, net: str, role: str, rails: set[str]) -> str:
    if len(rails) > 1:
        raise FanloadError(f"pin {net} of {model.cell.name} is related to several {role} pins "
                           f"({', '.join(sorted(rails))}); cells with more than one domain are not supported yet")
    if not rails:
        raise FanloadError(f"pin {net} of {model.cell.name} has no related {role} pin")
    return rails.pop()


def find_isolation(model: SwitchModel, truth: dict[str, dict[str, int | str]],
                   pins: dict[str, Pin], notes: list[str]) -> bool:
    # Every AND or OR gate has an input that clamps its output, so the
    # kit's enable names pick the pin and the netlist must confirm it.
    inputs, outputs = model.inputs, model.outputs
    named = [pin for pin in inputs if pin in SLEEP_ENABLES]
    if len(inputs) < 2 or len(outputs) != 1 or not named:
        return False
    output = outputs[0]
    table = truth[output]
    if Z in table.values():
        return False
    if len(named) > 1:
        notes.append(f"{', '.join(named)} are each named as a sleep enable; no isolation pins are marked")
        return False

    enable = named[0]
    asserted = sleep_level(enable)
    others = [name for name in inputs if name != enable]
    found = {table[vector_key(_with(inputs, side, enable, asserted))] for side in logic.vectors(others)}
    if found not in ({0}, {1}):
        notes.append(f"{enable} is named as a sleep enable but does not clamp {output} while it is {asserted}; "
                     f"no isolation pins are marked")
        return False

    # The data side of an isolation cell comes from a domain that may be off, so it must clamp with X there too.
    clamp = found.pop()
    floating = model.evaluate({name: (asserted if name == enable else X) for name in inputs}).values[output]
    if floating != clamp:
        notes.append(f"{enable} clamps {output} to {clamp} while it is {asserted} but not with the other inputs "
                     f"at X ({output} is {floating}); no isolation pins are marked")
        return False

    for name in inputs:
        pins[name].isolation = "enable" if name == enable else "data"
    pins[enable].asserted, pins[enable].clamp = asserted, clamp
    notes.append(f"{enable} taken as the isolation enable by pin name; it clamps {output} to {clamp} "
                 f"while it is {asserted}")
    return True


def sleep_level(name: str) -> int:
    """Level at which a sleep enable of the kit's naming isolates."""
    return 0 if name.endswith("_B") else 1


# ------------------------------------------------------------------------
# Text report
# ------------------------------------------------------------------------

def format_view(view: CellView) -> str:
    lines = [f"cell {view.cell}", ""]

    pin_rows = []
    for pin in view.pins.values():
        asserted = "" if pin.asserted is None else str(pin.asserted)
        clamp = "" if pin.clamp is None else str(pin.clamp)
        if pin.isolation == "enable" and pin.clamp is None:
            clamp = "hold"
        pin_rows.append([pin.name, pin.direction, pin.related_power, pin.related_ground,
                         "true" if pin.clock else "", pin.isolation, asserted, clamp])
    lines += columns(["pin", "direction", "related_power", "related_ground", "clock", "isolation", "asserted",
                     "clamp"], pin_rows)
    lines.append("")

    pg_rows = [[pg.name, pg.pg_type, "yes" if pg.used else "no", pg.note] for pg in view.pg_pins.values()]
    lines += columns(["pg_pin", "pg_type", "used", "note"], pg_rows)
    lines.append("")

    output_rows = [[name, text, view.pins[name].three_state or "-", view.pins[name].power_down_function]
                   for name, text in view.functions.items()]
    lines += columns(["output", "function", "three_state", "power_down_function"], output_rows)
    lines.append("")

    if view.latch:
        latch = view.latch
        stored = f"!{latch.net}" if latch.inverted else latch.net
        lines += columns(["latch", "enable", "data_in", "stored net"],
                        [[f"{latch.state}, {latch.state_n}", latch.enable, latch.data_in, stored]])
        lines.append("")

    arc_rows = []
    for arc in view.arcs:
        extra = arc.pulse and f"{arc.pulse} pulse, related_output_pin {arc.related_output_pin}"
        arc_rows.append([arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense or "-",
                         arc.when or "-", extra])
    lines += columns(["pin", "related_pin", "timing_type", "timing_sense", "when", ""], arc_rows)
    lines.append("")

    lines.append(f"is_isolation  {'true' if view.is_isolation else 'false'}")
    lines.append(f"always_on     {'true' if view.always_on else 'false'}")
    if view.notes:
        lines.append("")
        lines += [f"note: {note}" for note in view.notes]
    if view.findings:
        lines.append("")
        lines += [f"finding: {text}" for text in view.findings]
    return "\n".join(lines) + "\n"
