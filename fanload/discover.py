# ------------------------------------------------------------------------
# discover.py  Pins, function and timing arcs of a cell
# ------------------------------------------------------------------------

from __future__ import annotations

from . import logic
from .model import Arc, Cell, CellView, FanloadError, PgPin, Pin, vector_key
from .switch import X, Z, Evaluation, SwitchModel

SLEEP_ENABLES = ("SLEEP", "SLEEP_B")


def discover(cell: Cell, voltage_names: set[str], on_current: dict[str, float]) -> CellView:
    """View of a combinational cell found from its transistors alone."""
    model = SwitchModel(cell, voltage_names, on_current)
    if not model.outputs:
        raise FanloadError(f"{cell.name} has no output: no signal port is on a channel")
    notes: list[str] = []

    pg_pins = {}
    for name, pg_type in model.pg_types.items():
        used = bool(model.pg_uses(name))
        note = "" if used else "reaches no device"
        pg_pins[name] = PgPin(name, pg_type, used, note)
        if not used:
            notes.append(f"{name} ({pg_type}) reaches no device")
        notes += [f"finding: {text}" for text in model.contradictions(name)]

    truth = truth_tables(model)
    functions = {output: logic.minimise_vectors(model.inputs, _ones(model.inputs, truth[output]))
                 for output in model.outputs}
    arcs = [arc for output in model.outputs for arc in find_arcs(model.inputs, output, truth[output])]

    pins = {name: Pin(name, "input") for name in model.inputs}
    pins.update({name: Pin(name, "output") for name in model.outputs})
    for name, pin in pins.items():
        pin.related_power, pin.related_ground = related_rails(model, name)

    always_on = any(model.pg_types.get(pins[output].related_power) == "backup_power"
                    for output in model.outputs)
    is_isolation = find_isolation(model.inputs, model.outputs, truth, pins, notes)

    return CellView(cell.name, list(model.inputs), list(model.outputs), pins, pg_pins, functions,
                    truth, arcs, is_isolation=is_isolation, always_on=always_on, notes=notes)


# ------------------------------------------------------------------------
# Truth tables
# ------------------------------------------------------------------------

def truth_tables(model: SwitchModel) -> dict[str, dict[str, int]]:
    tables: dict[str, dict[str, int]] = {output: {} for output in model.outputs}
    for vector in logic.vectors(model.inputs):
        evaluation = model.evaluate(vector)
        key = vector_key(vector)
        if evaluation.held:
            raise FanloadError(f"{model.cell.name} holds its state on {', '.join(evaluation.held)} at {key}: "
                               f"latches are not supported yet")
        for output in model.outputs:
            value = evaluation.values[output]
            if value == Z:
                raise FanloadError(f"{model.cell.name} output {output} floats at {key}: "
                                   f"three-state outputs are not supported yet")
            if value == X:
                raise _undecided(model, evaluation, output, key)
            tables[output][key] = value
    return tables


def _undecided(model: SwitchModel, evaluation: Evaluation, output: str, key: str) -> FanloadError:
    fight = evaluation.fights.get(output)
    if fight is None:
        observed = [net for component in model.components for net in component.outputs]
        fight = next((evaluation.fights[net] for net in observed if net in evaluation.fights), None)
    if fight is None:
        return FanloadError(f"{model.cell.name} output {output} is undecided at {key} with no fight")
    return FanloadError(f"{model.cell.name} fights on {fight.net} at {key}: {fight.describe()}; "
                        f"output {output} is X")


def _ones(names: list[str], table: dict[str, int]) -> list[dict[str, int]]:
    return [vector for vector in logic.vectors(names) if table[vector_key(vector)] == 1]


# ------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------

def find_arcs(inputs: list[str], output: str, table: dict[str, int]) -> list[Arc]:
    arcs = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        senses: dict[str, list[dict[str, int]]] = {"positive_unate": [], "negative_unate": []}
        for side in logic.vectors(others):
            low = table[vector_key(_with(inputs, side, pin, 0))]
            high = table[vector_key(_with(inputs, side, pin, 1))]
            if low != high:
                senses["positive_unate" if high == 1 else "negative_unate"].append(side)
        for sense, sides in senses.items():
            if not sides:
                continue
            when = logic.minimise_vectors(others, sides) if others else ""
            arcs.append(Arc(output, pin, "combinational", sense, when, sides))
    return arcs


def _with(inputs: list[str], side: dict[str, int], pin: str, value: int) -> dict[str, int]:
    return {name: (value if name == pin else side[name]) for name in inputs}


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


def find_isolation(inputs: list[str], outputs: list[str], truth: dict[str, dict[str, int]],
                   pins: dict[str, Pin], notes: list[str]) -> bool:
    if len(inputs) < 2 or len(outputs) != 1:
        return False
    output = outputs[0]
    table = truth[output]

    candidates: dict[str, tuple[int, int]] = {}
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for asserted in (0, 1):
            found = {table[vector_key(_with(inputs, side, pin, asserted))] for side in logic.vectors(others)}
            if len(found) == 1:
                candidates[pin] = (asserted, found.pop())
                break
    if not candidates:
        return False

    if len(candidates) == 1:
        enable = next(iter(candidates))
    else:
        named = [pin for pin in candidates if pin in SLEEP_ENABLES]
        if len(named) != 1:
            notes.append(f"{', '.join(candidates)} each clamp {output}, and none is a sleep enable "
                         f"by name; no isolation pins are marked")
            return False
        enable = named[0]
        others = ", ".join(pin for pin in candidates if pin != enable)
        notes.append(f"{enable} taken as the isolation enable by pin name; {others} also clamps {output}")

    clamp = candidates[enable][1]
    for name in inputs:
        pins[name].isolation = "enable" if name == enable else "data"
    pins[enable].clamp = clamp
    return True


# ------------------------------------------------------------------------
# Text report
# ------------------------------------------------------------------------

def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    lines = []
    for row in [header] + rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return lines


def format_view(view: CellView) -> str:
    lines = [f"cell {view.cell}", ""]

    pin_rows = []
    for pin in view.pins.values():
        clamp = "" if pin.clamp is None else str(pin.clamp)
        pin_rows.append([pin.name, pin.direction, pin.related_power, pin.related_ground, pin.isolation, clamp])
    lines += _table(["pin", "direction", "related_power", "related_ground", "isolation", "clamp"], pin_rows)
    lines.append("")

    pg_rows = [[pg.name, pg.pg_type, "yes" if pg.used else "no", pg.note] for pg in view.pg_pins.values()]
    lines += _table(["pg_pin", "pg_type", "used", "note"], pg_rows)
    lines.append("")

    lines += _table(["output", "function"], [[name, text] for name, text in view.functions.items()])
    lines.append("")

    arc_rows = [[arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when or "-"]
                for arc in view.arcs]
    lines += _table(["pin", "related_pin", "timing_type", "timing_sense", "when"], arc_rows)
    lines.append("")

    lines.append(f"is_isolation  {'true' if view.is_isolation else 'false'}")
    lines.append(f"always_on     {'true' if view.always_on else 'false'}")
    if view.notes:
        lines.append("")
        lines += [f"note: {note}" for note in view.notes]
    return "\n".join(lines) + "\n"
