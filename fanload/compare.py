# ------------------------------------------------------------------------
# compare.py  Discovered view against the kit's Liberty
# ------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from liberty.types import EscapedString, Group

from . import kit, liberty, logic
from .model import Arc, CellView, FanloadError, vector_key
from .report import list_table, literal

DEFAULT_TYPE = "combinational"
ABSENT       = "absent"
PULSES       = {"rise_constraint": "high", "fall_constraint": "low"}


@dataclass
class Item:
    cell:  str
    what:  str
    found: str
    kit:   str
    same:  bool

    def finding(self) -> str:
        return f"{self.cell}: {self.what}: discovered {self.found}, kit {self.kit}"


# ------------------------------------------------------------------------
# Kit groups
# ------------------------------------------------------------------------

def _text(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def _attribute(group: Group, key: str, where: str, default: str | None = None) -> str | None:
    values = group.get_attributes(key)
    if len(values) > 1:
        raise FanloadError(f"{key} given more than once in {where}")
    return _text(values[0]).strip() if values else default


def _flag(group: Group, key: str, where: str) -> bool:
    text = _attribute(group, key, where, "false")
    if text not in ("true", "false"):
        raise FanloadError(f"{key} of {where} is {text!r}, not true or false")
    return text == "true"


def _named(groups: list[Group], kind: str, where: str) -> dict[str, Group]:
    found = {}
    for group in groups:
        if len(group.args) != 1:
            raise FanloadError(f"{kind} group without a single name in {where}")
        name = _text(group.args[0])
        if name in found:
            raise FanloadError(f"{kind} {name} given twice in {where}")
        found[name] = group
    return found


@dataclass
class KitArc:
    pin:          str
    related_pin:  str
    timing_type:  str
    timing_sense: str
    when:         str | None
    related_output_pin: str
    pulse:        str

    @property
    def key(self) -> tuple[str, str, str, str]:
        return self.pin, self.related_pin, self.timing_type, self.timing_sense


def kit_arcs(pin_name: str, pin: Group, where: str) -> list[KitArc]:
    found = []
    for timing in pin.get_groups("timing"):
        at = f"timing group of pin {pin_name} in {where}"
        related = _attribute(timing, "related_pin", at)
        if not related:
            raise FanloadError(f"related_pin not found in {at}")
        timing_type = _attribute(timing, "timing_type", at, DEFAULT_TYPE)
        sense = _attribute(timing, "timing_sense", at, "")
        when = _attribute(timing, "when", at)
        output = _attribute(timing, "related_output_pin", at, "")
        pulses = sorted(PULSES[kind] for kind in PULSES if timing.get_groups(kind))
        pulse = "/".join(pulses) if timing_type == "min_pulse_width" else ""
        for name in related.split():
            found.append(KitArc(pin_name, name, timing_type, sense, when, output, pulse))
    return found


# ------------------------------------------------------------------------
# Truth tables
# ------------------------------------------------------------------------

def _points(names: list[str], state: tuple[str, str] | None) -> list[dict[str, int]]:
    points = []
    for vector in logic.vectors(names):
        if state is None:
            points.append(vector)
        else:
            points += [{**vector, state[0]: value, state[1]: 1 - value} for value in (0, 1)]
    return points


def _table(text: str, points: list[dict[str, int]], rename: dict[str, str]) -> list[int] | str:
    """Values of an expression at every point, or why the points do not cover its names."""
    expression = logic.parse(text)
    known = [rename.get(name, name) for name in points[0]]
    unknown = sorted(expression.names() - set(known))
    if unknown:
        return f"{text} names {', '.join(unknown)}, outside {', '.join(known) or 'no name'}"
    return [expression.evaluate({rename.get(name, name): value for name, value in point.items()})
            for point in points]


def _agree(ours: str, theirs: str | None, points: list[dict[str, int]],
           rename: dict[str, str] | None = None) -> tuple[bool, str | None]:
    """Truth-table equality of a discovered and a kit expression, and the kit text to show."""
    if theirs is None:
        return False, None
    mine = _table(ours, points, {})
    if isinstance(mine, str):
        raise FanloadError(f"discovered expression {mine}")
    values = _table(theirs, points, rename or {})
    if isinstance(values, str):
        return False, f"{theirs} ({values})"
    return mine == values, theirs


# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

class _Items:
    def __init__(self, cell: str):
        self.cell = cell
        self.items: list[Item] = []

    def add(self, what: str, found, kit_value, same: bool | None = None) -> None:
        found, kit_value = _shown(found), _shown(kit_value)
        self.items.append(Item(self.cell, what, found, kit_value, found == kit_value if same is None else same))


def _shown(value) -> str:
    if value is None:
        return ABSENT
    if isinstance(value, bool):
        return "true" if value else "false"
    return str(value) or "-"


def compare(view: CellView, group: Group) -> list[Item]:
    """Every item of the view set beside the kit's cell group."""
    where = f"cell {view.cell} of the kit's Liberty"
    items = _Items(view.cell)

    # Cell attributes
    items.add("is_isolation_cell", view.is_isolation, _flag(group, "is_isolation_cell", where))
    items.add("always_on", view.always_on, _flag(group, "always_on", where))

    # pg_pins
    kit_pg = _named(group.get_groups("pg_pin"), "pg_pin", where)
    for name in sorted(set(view.pg_pins) | set(kit_pg)):
        found = view.pg_pins[name].pg_type if name in view.pg_pins else None
        shipped = _attribute(kit_pg[name], "pg_type", f"pg_pin {name} of {where}") if name in kit_pg else None
        items.add(f"pg_pin {name} pg_type", found, shipped)
        # A rail that reaches no device has no bias to find; discovery notes it.
        if name in view.pg_pins and name in kit_pg and view.pg_pins[name].used:
            items.add(f"pg_pin {name} related_bias_pin", view.pg_pins[name].related_bias or None,
                      _attribute(kit_pg[name], "related_bias_pin", f"pg_pin {name} of {where}"))

    # Pins
    kit_pins = _named(group.get_groups("pin"), "pin", where)
    for name in _ordered(list(view.pins), kit_pins):
        pin = view.pins.get(name)
        shipped = kit_pins.get(name)
        at = f"pin {name} of {where}"
        items.add(f"pin {name} direction", pin.direction if pin else None,
                  _attribute(shipped, "direction", at) if shipped is not None else None)
        if pin is None or shipped is None:
            continue
        items.add(f"pin {name} related_power_pin", pin.related_power, _attribute(shipped, "related_power_pin", at))
        items.add(f"pin {name} related_ground_pin", pin.related_ground,
                  _attribute(shipped, "related_ground_pin", at))
        if pin.direction == "input":
            items.add(f"pin {name} clock", pin.clock, _flag(shipped, "clock", at))
            roles = [role for role in ("enable", "data") if _flag(shipped, f"isolation_cell_{role}_pin", at)]
            items.add(f"pin {name} isolation role", pin.isolation, "/".join(roles))

    _latch(view, group, where, items)
    _outputs(view, group, kit_pg, kit_pins, where, items)
    _arcs(view, kit_pins, where, items)
    return items.items


def _ordered(names: list[str], kit_pins: dict[str, Group]) -> list[str]:
    return names + [name for name in kit_pins if name not in names]


def _state_names(group: Group, where: str) -> tuple[str, str] | None:
    latches = group.get_groups("latch")
    if not latches:
        return None
    if len(latches) > 1 or len(latches[0].args) != 2:
        raise FanloadError(f"{where} has a latch group that is not one pair of state names")
    return _text(latches[0].args[0]), _text(latches[0].args[1])


def _latch(view: CellView, group: Group, where: str, items: _Items) -> None:
    for kind in ("ff", "ff_bank", "latch_bank", "statetable"):
        if group.get_groups(kind):
            items.add(f"{kind} group", None, "present")

    names = _state_names(group, where)
    latch = view.latch
    found = f"{latch.state}, {latch.state_n}" if latch else None
    items.add("latch group", found, ", ".join(names) if names else None)
    if latch is None or names is None:
        return

    shipped = group.get_groups("latch")[0]
    points = _points(view.inputs, None)
    for key, ours in (("enable", latch.enable), ("data_in", latch.data_in)):
        same, shown = _agree(ours, _attribute(shipped, key, f"latch group of {where}"), points)
        items.add(f"latch {key}", ours, shown, same)


def _outputs(view: CellView, group: Group, kit_pg: dict[str, Group], kit_pins: dict[str, Group], where: str,
             items: _Items) -> None:
    state = (view.latch.state, view.latch.state_n) if view.latch else None
    kit_state = _state_names(group, where)
    rename = dict(zip(state, kit_state)) if state and kit_state else {}
    points = _points(view.inputs, state)
    inputs = _points(view.inputs, None)
    pg_names = sorted(set(view.pg_pins) | set(kit_pg))
    supplies = _points(pg_names, None)

    for name in view.outputs:
        shipped = kit_pins.get(name)
        if shipped is None:
            continue
        pin = view.pins[name]
        at = f"pin {name} of {where}"

        function = _attribute(shipped, "function", at)
        ours = view.functions[name]
        same, shown = _agree(ours, function, points, rename)
        items.add(f"pin {name} function", ours, shown, same)

        three_state = _attribute(shipped, "three_state", at)
        if pin.three_state:
            same, shown = _agree(pin.three_state, three_state, inputs)
        else:
            same, shown = three_state is None, three_state
        items.add(f"pin {name} three_state", pin.three_state or None, shown, same)

        down = _attribute(shipped, "power_down_function", at)
        same, shown = _agree(pin.power_down_function, down, supplies)
        items.add(f"pin {name} power_down_function", pin.power_down_function, shown, same)

        _hold(view, group, name, where, items)
        for enable in view.inputs:
            isolating = view.pins[enable]
            if isolating.isolation != "enable" or isolating.clamp is None or function is None:
                continue
            clamped = [point for point in points if point[enable] == isolating.asserted]
            values = _table(function, clamped, rename)
            shown = values if isinstance(values, str) else (
                str(values[0]) if len(set(values)) == 1 else "not constant")
            items.add(f"pin {name} clamp with {enable}={isolating.asserted}", isolating.clamp, shown)


def _hold(view: CellView, group: Group, output: str, where: str, items: _Items) -> None:
    """An isolation latch holds its output while the enable isolates."""
    enable = next((pin for pin in view.pins.values() if pin.isolation == "enable" and pin.clamp is None), None)
    if enable is None or view.latch is None:
        return
    latches = group.get_groups("latch")
    text = _attribute(latches[0], "enable", f"latch group of {where}") if latches else None
    shown = None
    if text is not None:
        isolated = [point for point in _points(view.inputs, None) if point[enable.name] == enable.asserted]
        values = _table(text, isolated, {})
        shown = values if isinstance(values, str) else ("hold" if not any(values) else "not held")
    items.add(f"pin {output} clamp with {enable.name}={enable.asserted}", "hold", shown)


def _arcs(view: CellView, kit_pins: dict[str, Group], where: str, items: _Items) -> None:
    found = {(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense): arc for arc in view.arcs}
    shipped: dict[tuple[str, str, str, str], list[KitArc]] = {}
    for name, pin in kit_pins.items():
        for arc in kit_arcs(name, pin, where):
            shipped.setdefault(arc.key, []).append(arc)

    for key in list(found) + [key for key in shipped if key not in found]:
        pin, related, timing_type, sense = key
        what = f"arc {related}->{pin} {timing_type}" + (f" {sense}" if sense else "")
        arc, kits = found.get(key), shipped.get(key)
        items.add(what, "present" if arc else None, "present" if kits else None)
        if arc is None or kits is None:
            continue
        _when(view, arc, kits, what, items)
        if timing_type == "min_pulse_width":
            pulses = "/".join(sorted({kit_arc.pulse for kit_arc in kits}))
            items.add(f"{what} pulse", arc.pulse, pulses)
            outputs = "/".join(sorted({kit_arc.related_output_pin for kit_arc in kits}))
            items.add(f"{what} related_output_pin", arc.related_output_pin, outputs)


def _when(view: CellView, arc: Arc, kits: list[KitArc], what: str, items: _Items) -> None:
    texts = " ; ".join(kit_arc.when if kit_arc.when is not None else "omitted" for kit_arc in kits)
    if arc.timing_type not in CONDITIONED:
        items.add(f"{what} when", arc.when or None, texts if any(k.when is not None for k in kits) else None)
        return

    # An omitted when stands for every sensitising vector of the arc.
    others = [name for name in view.inputs if name != arc.related_pin]
    names = others + ([view.latch.state] if view.latch and arc.vectors and view.latch.state in arc.vectors[0]
                      else [])
    points = _points(names, None)
    sensitising = {vector_key({name: vector[name] for name in names}) for vector in arc.vectors}
    covered: set[str] = set()
    for kit_arc in kits:
        if kit_arc.when is None:
            covered |= sensitising
            continue
        values = _table(kit_arc.when, points, {})
        if isinstance(values, str):
            items.add(f"{what} when", arc.when or None, values, False)
            return
        covered |= {vector_key(point) for point, value in zip(points, values) if value}

    shown = texts
    if covered != sensitising:
        only_found = sorted(sensitising - covered)
        only_kit = sorted(covered - sensitising)
        shown += f" (only discovered: {', '.join(only_found) or 'none'}; only kit: {', '.join(only_kit) or 'none'})"
    items.add(f"{what} when", arc.when or "-", shown, covered == sensitising)


CONDITIONED = ("combinational", "three_state_enable", "three_state_disable")


# ------------------------------------------------------------------------
# Cells and report
# ------------------------------------------------------------------------

def compare_cell(view: CellView, corner_name: str) -> list[Item]:
    return compare(view, liberty.cell_group(kit.liberty(corner_name), view.cell))


def rst(results: list[tuple[str, list[Item]]], corner_name: str, command: str) -> str:
    lines = [f".. Generated by {command}; do not edit.", "",
             "Findings against the kit", "========================", "",
             f"Discovery reads the transistor netlists of the kit's SPICE file and nothing else. "
             f"Its view of each cell is set beside the kit's Liberty for {corner_name}, item by item. "
             f"Functions, three_state, power_down_function and when conditions are compared by truth "
             f"table, and an omitted when counts as every sensitising vector of the arc. "
             f"A finding is an item where the two differ. The kit is {kit.revision()}.", "",
             "1 Summary", "---------", "",
             "The table below gives the items compared and the findings for each cell, and whether "
             "the cell is characterised into the written library yet.", ""]
    characterised = {kit.full_name(name) for name in kit.cells()}
    lines += list_table(["Cell", "Characterised", "Items", "Findings"],
                        [[cell, "yes" if cell in characterised else "no", str(len(items)),
                          str(sum(not item.same for item in items))] for cell, items in results])
    lines += ["2 Findings", "----------", ""]
    findings = [item for _, items in results for item in items if not item.same]
    if findings:
        lines.append("The findings are listed below, one per line.")
        lines.append("")
        lines += [f"- {literal(item.finding())}" for item in findings]
    else:
        lines.append("No item differs.")
    lines += ["", "3 Items by cell", "---------------", ""]
    for number, (cell, items) in enumerate(results, start=1):
        title = f"3.{number} {cell}"
        lines += [title, "~" * len(title), "", f"The items compared for {cell} are listed below.", ""]
        lines += list_table(["Item", "Discovered", "Kit", "Result"],
                            [[literal(item.what), literal(item.found), literal(item.kit),
                              "same" if item.same else "finding"] for item in items], widths="40 25 25 10")
    return "\n".join(lines).rstrip() + "\n"


