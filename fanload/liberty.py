# ------------------------------------------------------------------------
# liberty.py  Kit Liberty reader and fanload Liberty writer
# ------------------------------------------------------------------------

from __future__ import annotations

import copy
import functools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from . import interp, kit
from .model import ArcTables, CellResult, CellView, ConstraintTables, FanloadError, Table

DECIMALS   = 10
GENERATOR  = "fanload/liberty.py"
INDENT     = "    "

UNITS      = ("time_unit", "voltage_unit", "current_unit",
              "pulling_resistance_unit", "leakage_power_unit")
THRESHOLDS = ("input_threshold_pct_fall", "input_threshold_pct_rise",
              "output_threshold_pct_fall", "output_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")
NOMINAL    = ("nom_process", "nom_temperature", "nom_voltage")

# Units the written numbers are in: ns, V, nW and pF (so energy is pJ)
WRITTEN_UNITS = {
    "time_unit":          "1ns",
    "voltage_unit":       "1V",
    "leakage_power_unit": "1nW",
}
WRITTEN_LOAD_UNIT = (1.0, "pf")

DELAY_KINDS      = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
POWER_KINDS      = ("fall_power", "rise_power")
CONSTRAINT_KINDS = ("fall_constraint", "rise_constraint")
TABLE_KINDS      = DELAY_KINDS + POWER_KINDS + CONSTRAINT_KINDS
SENSES           = ("positive_unate", "negative_unate", "non_unate")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width")
POWER_TYPES      = ("primary_power", "backup_power")
GROUND_TYPES     = ("primary_ground",)
WELL_TYPES       = ("nwell", "pwell")
PG_TYPES         = POWER_TYPES + GROUND_TYPES + WELL_TYPES

KIT_POWER_POINTS = 7

# Match of the kit's driver waveform to a ramp: relative, and absolute in ns
RAMP_RELATIVE = 1e-6
RAMP_ABSOLUTE = 1e-9

LEFT_OUT   = ".left-out"       # cell file while its ring misses, outside signoff's *.lib
RING_MISS  = ".ring-miss"      # the ring's row for signoff/pending, while it misses

TOKEN      = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*|[{}]', re.S)
FIRST_CELL = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)
TABLE_USE  = re.compile(r'^\s*(?:%s)\s*\(\s*"([^"]+)"\s*\)' % "|".join(TABLE_KINDS), re.M)


# ------------------------------------------------------------------------
# Grid of the kit's tables
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Axes:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] = ()


@dataclass
class Grid:
    cell:            str
    corner:          str
    delay:           dict[tuple[str, str], Axes] = field(default_factory=dict)       # (output, related_pin)
    power:           dict[tuple[str, str], Axes] = field(default_factory=dict)       # (output, related_pin)
    pin_power:       dict[str, Axes] = field(default_factory=dict)                   # input
    constraint:      dict[tuple[str, str, str], Axes] = field(default_factory=dict)  # (pin, related_pin, timing_type)
    max_transition:  dict[str, float] = field(default_factory=dict)
    max_capacitance: dict[str, float] = field(default_factory=dict)


# ------------------------------------------------------------------------
# Reading the kit
# ------------------------------------------------------------------------

def voltage_map(corner_name: str) -> dict[str, float]:
    return dict(header(corner_name)["voltage_map"])


def header(corner_name: str) -> dict:
    return read_header(kit.liberty(corner_name))


def grid(corner_name: str, cell: str) -> Grid:
    return read_grid(kit.liberty(corner_name), kit.full_name(cell), corner_name)


def cell_group(path: Path, cell: str) -> Group:
    """Parsed cell group of a Liberty file, the cell alone."""
    return copy.deepcopy(_cell_group(str(path), cell))


def read_header(path: Path) -> dict:
    return copy.deepcopy(_header(str(path)))


def read_grid(path: Path, cell: str, corner_name: str = "") -> Grid:
    group = _cell_group(str(path), cell)
    where = f"cell {cell} in {path}"
    found = Grid(cell, corner_name)

    for pin in group.get_groups("pin"):
        name = _name(pin, where)
        at = f"pin {name} of {where}"

        for key, target in (("max_transition", found.max_transition),
                            ("max_capacitance", found.max_capacitance)):
            if key in pin:
                target[name] = _number(_one(pin, key, at), f"{key} of {at}")

        for timing in pin.get_groups("timing"):
            related = _string(_one(timing, "related_pin", f"timing group of {at}"))
            timing_type = _string(timing.get("timing_type", "combinational"))
            table_at = f"timing group {related}->{name} of {where}"
            constraints = _tables(timing, ("rise_constraint", "fall_constraint"), table_at)
            delays = _tables(timing, ("cell_rise",) + DELAY_KINDS, table_at)
            if constraints:
                _put(found.constraint, (name, related, timing_type), constraints[0], table_at)
            elif delays:
                _put(found.delay, (name, related), delays[0], table_at)

        for power in pin.get_groups("internal_power"):
            related = power.get("related_pin")
            table_at = f"internal_power of {at}"
            axes = _tables(power, ("rise_power", "fall_power"), table_at)
            if not axes:
                continue
            if related is None:
                _put(found.pin_power, name, axes[0], table_at)
            else:
                _put(found.power, (name, _string(related)), axes[0], table_at)

    return found


# ------------------------------------------------------------------------
# Header fields
# ------------------------------------------------------------------------

@functools.lru_cache(maxsize=8)
def _header(path: str) -> dict:
    group = _header_group(path)
    where = f"the header of {path}"
    found: dict = {"library": _name(group, where)}

    found["delay_model"] = _string(_one(group, "delay_model", where))
    for key in UNITS:
        found[key] = _string(_one(group, key, where))
    load = _one(group, "capacitive_load_unit", where)
    if not isinstance(load, list) or len(load) != 2:
        raise FanloadError(f"capacitive_load_unit in {where} is not (value, unit)")
    found["capacitive_load_unit"] = (_number(load[0], "capacitive_load_unit"), _string(load[1]))

    for key in THRESHOLDS + ("slew_derate_from_library",) + NOMINAL:
        found[key] = _number(_one(group, key, where), f"{key} in {where}")

    default = _string(_one(group, "default_operating_conditions", where))
    found["default_operating_conditions"] = default
    conditions = group.get_groups("operating_conditions", EscapedString(default))
    if len(conditions) != 1:
        raise FanloadError(f"operating_conditions ({default}) not found in {where}")
    condition = conditions[0]
    found["operating_conditions"] = {
        "name":        default,
        "voltage":     _number(_one(condition, "voltage", where), "voltage"),
        "process":     _number(_one(condition, "process", where), "process"),
        "temperature": _number(_one(condition, "temperature", where), "temperature"),
        "tree_type":   _string(_one(condition, "tree_type", where)),
    }

    found["voltage_map"] = {}
    for entry in group.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise FanloadError(f"voltage_map entry {entry!r} in {where} is not (name, voltage)")
        found["voltage_map"][_string(entry[0])] = _number(entry[1], "voltage_map")
    if not found["voltage_map"]:
        raise FanloadError(f"voltage_map not found in {where}")

    found["templates"] = {}
    for kind in ("power_lut_template", "lu_table_template"):
        for template in group.get_groups(kind):
            variables = [_string(template[f"variable_{n}"]) for n in (1, 2, 3) if f"variable_{n}" in template]
            shape = tuple(len(_floats(template[f"index_{n}"], where)) for n in (1, 2, 3) if f"index_{n}" in template)
            found["templates"][_name(template, where)] = {"group": kind, "variables": variables, "shape": shape}

    found["driver_waveform"] = _driver_waveform(group, found, where)
    return found


def _driver_waveform(group: Group, found: dict, where: str) -> dict | None:
    waveforms = group.get_groups("normalized_driver_waveform")
    if not waveforms:
        return None
    if len(waveforms) > 1:
        raise FanloadError(f"{len(waveforms)} normalized_driver_waveform groups in {where}, expected one")

    waveform = waveforms[0]
    template = _name(waveform, where)
    if template not in found["templates"]:
        raise FanloadError(f"template {template} of normalized_driver_waveform not found in {where}")
    index_1 = _floats(_one(waveform, "index_1", where), where)
    index_2 = _floats(_one(waveform, "index_2", where), where)
    name = _string(waveform.get("driver_waveform_name", EscapedString("")))

    # The written waveform is recomputed as a ramp, so a kit waveform of any other shape is refused.
    try:
        values = waveform.get_array("values")
    except Exception as error:
        raise FanloadError(f"values of normalized_driver_waveform in {where} not readable: {error}") from None
    ramp = _ramp(index_1, index_2, found)
    if values.shape != (len(index_1), len(index_2)) or not numpy.allclose(values, ramp, rtol=RAMP_RELATIVE, atol=RAMP_ABSOLUTE):
        raise FanloadError(f"normalized_driver_waveform in {where} is not a linear ramp over the slew thresholds")

    return {"template": template, "name": name, "index_1": index_1, "index_2": index_2}


def _ramp(index_1: list[float], index_2: list[float], head: dict) -> list[list[float]]:
    span = (head["slew_upper_threshold_pct_rise"] - head["slew_lower_threshold_pct_rise"]) / 100.0
    return [[slew * voltage / span for voltage in index_2] for slew in index_1]


# ------------------------------------------------------------------------
# Cutting groups out of a file
# ------------------------------------------------------------------------

@functools.lru_cache(maxsize=2)
def _text(path: str) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FanloadError(f"Liberty file not readable: {path} ({error.strerror})") from None


@functools.lru_cache(maxsize=8)
def _header_group(path: str) -> Group:
    text = _text(path)
    first = FIRST_CELL.search(text)
    if first is None:
        raise FanloadError(f"no cell group found in {path}")
    head = text[:first.start()]

    depth = 0
    for match in TOKEN.finditer(head):
        if match.group() == "{":
            depth += 1
        elif match.group() == "}":
            depth -= 1
            if depth < 1:
                raise FanloadError(f"unbalanced braces in the header of {path}: "
                                   "the library group closes before its first cell")
    if depth != 1:
        raise FanloadError(f"unbalanced braces in the header of {path}: {depth - 1} groups open at the first cell")

    library = _parse(head + "}\n", f"the header of {path}")
    if library.group_name != "library":
        raise FanloadError(f"library group not found in the header of {path}")
    return library


@functools.lru_cache(maxsize=64)
def _cell_group(path: str, cell: str) -> Group:
    text = _text(path)
    start = re.search(r'^[ \t]*cell[ \t]*\([ \t]*"?%s"?[ \t]*\)' % re.escape(cell), text, re.M)
    if start is None:
        raise FanloadError(f"cell {cell} not found in {path}")
    end = _closing(text, start.start(), f"cell {cell} in {path}")

    library = _parse("library (cut) {\n" + text[start.start():end] + "\n}\n", f"cell {cell} in {path}")
    return library.get_groups("cell")[0]


def _closing(text: str, start: int, where: str) -> int:
    """Offset just past the brace that closes the first group opened after start."""
    depth = 0
    for match in TOKEN.finditer(text, start):
        if match.group() == "{":
            depth += 1
        elif match.group() == "}":
            depth -= 1
            if depth == 0:
                return match.end()
            if depth < 0:
                break
    raise FanloadError(f"unbalanced braces in {where}")


def _parse(text: str, where: str) -> Group:
    # The parser raises assorted exception types, assertions among them, so all are caught here.
    try:
        return parse_liberty(text)
    except Exception as error:
        raise FanloadError(f"cannot parse {where}: {error}") from None


# ------------------------------------------------------------------------
# Parsed values
# ------------------------------------------------------------------------

def _one(group: Group, key: str, where: str):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise FanloadError(f"{key} {'not found' if not values else 'given more than once'} in {where}")
    return values[0]


def _name(group: Group, where: str) -> str:
    if len(group.args) != 1:
        raise FanloadError(f"{group.group_name} group without a single name in {where}")
    return _string(group.args[0])


def _string(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FanloadError(f"{where} is not a number: {value!r}")
    return float(value)


def _floats(value, where: str) -> list[float]:
    parts = value if isinstance(value, list) else [value]
    numbers = []
    for part in parts:
        for text in _string(part).split(","):
            try:
                numbers.append(float(text))
            except ValueError:
                raise FanloadError(f"index value {text.strip()!r} in {where} is not a number") from None
    return numbers


def _tables(group: Group, kinds: tuple[str, ...], where: str) -> list[Axes]:
    found = []
    for kind in kinds:
        for table in group.get_groups(kind):
            # A scalar table (the kit's three_state_disable transitions) holds one value and no grid.
            if len(table.args) == 1 and _string(table.args[0]) == "scalar":
                continue
            index_1 = _floats(_one(table, "index_1", f"{kind} of {where}"), where)
            index_2 = _floats(_one(table, "index_2", where), where) if "index_2" in table else []
            found.append(Axes(tuple(index_1), tuple(index_2)))
    return found


def _put(target: dict, key, axes: Axes, where: str) -> None:
    if key in target and target[key] != axes:
        raise FanloadError(f"{where} has tables on two different grids")
    target[key] = axes


# ------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------

def write(results: list[CellResult], corner_name: str, out_dir: Path = Path("build/lib"),
          command: str | None = None) -> list[Path]:
    """Write one file per cell and the corner library of every cell file present."""
    head = header(corner_name)
    _check_units(head, corner_name)
    banner = f"/* Generated by {command or f'fanload lib --corner {corner_name}'} ({GENERATOR}); do not edit */"
    folder = Path(out_dir) / corner_name

    # Render every cell before writing any, so that a bad result leaves the files as they were.
    texts = {}
    for result in results:
        cell = result.view.cell
        if result.corner != corner_name:
            raise FanloadError(f"result for {cell} is at corner {result.corner}, not {corner_name}")
        if folder / f"{cell}.lib" in texts:
            raise FanloadError(f"two results for cell {cell}")
        group = "\n".join(_cell_lines(result, head))
        texts[folder / f"{cell}.lib"] = _library(banner, f"fanload_{cell}_{corner_name}", head, [group])

    # A cell whose ring missed stays out, written beside the others for the ring to judge again
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for path, text in texts.items():
        if path.with_suffix(RING_MISS).is_file():
            path = path.with_suffix(LEFT_OUT)
        _save(path, text)
        written.append(path)

    library = _corner_library(Path(out_dir), corner_name, banner)
    return written + [library]


def cell_file(folder: Path, cell: str) -> Path:
    """The written file of a cell: CELL.lib, or CELL.left-out while its ring misses."""
    for path in (Path(folder) / f"{cell}.lib", Path(folder) / f"{cell}{LEFT_OUT}"):
        if path.is_file():
            return path
    raise FanloadError(f"no written file of {cell} in {folder}; fanload lib writes it")


def leave_out(cell: str, corner_name: str, out_dir: Path = Path("build/lib"), reason: str = "") -> Path:
    """Take a written cell out of the corner library until leave_in; fanload lib keeps it out meanwhile."""
    folder = Path(out_dir) / corner_name
    path = folder / f"{cell}.lib"
    if path.is_file():
        os.replace(path, path.with_suffix(LEFT_OUT))
    elif not path.with_suffix(LEFT_OUT).is_file():
        raise FanloadError(f"cell file not found: {path}; only a written cell can be left out")
    (folder / f"{cell}{RING_MISS}").write_text(reason.rstrip() + "\n")
    return _corner_library(Path(out_dir), corner_name)


def leave_in(cell: str, corner_name: str, out_dir: Path = Path("build/lib")) -> Path | None:
    """Put a cell left out back into the corner library; None when it was never left out."""
    folder = Path(out_dir) / corner_name
    marker = folder / f"{cell}{RING_MISS}"
    if not marker.is_file():
        return None
    left = folder / f"{cell}{LEFT_OUT}"
    if left.is_file():
        os.replace(left, left.with_suffix(".lib"))
    marker.unlink()
    return _corner_library(Path(out_dir), corner_name)


def _corner_library(out_dir: Path, corner_name: str, banner: str = "") -> Path:
    """The corner library of every cell file present, naming the cells left out."""
    folder = out_dir / corner_name
    groups = [_cell_text(path) for path in sorted(folder.glob("*.lib"))]
    if not groups:
        raise FanloadError(f"no cell files found in {folder}")
    left = sorted(path.name.removesuffix(RING_MISS) for path in folder.glob(f"*{RING_MISS}"))
    banner = banner or f"/* Generated by fanload lib --corner {corner_name} ({GENERATOR}); do not edit */"
    if left:
        banner = banner.replace("; do not edit */", f"; left out for a ring miss: {', '.join(left)}; do not edit */")
    library = out_dir / f"{corner_name}.lib"
    _save(library, _library(banner, f"fanload_{corner_name}", header(corner_name), groups))
    return library


def _check_units(head: dict, corner_name: str) -> None:
    for key, unit in WRITTEN_UNITS.items():
        if head[key].lower() != unit.lower():
            raise FanloadError(f"{key} of the kit at {corner_name} is {head[key]}; fanload writes {unit}")
    value, unit = head["capacitive_load_unit"]
    if value != WRITTEN_LOAD_UNIT[0] or unit.lower() != WRITTEN_LOAD_UNIT[1]:
        raise FanloadError(f"capacitive_load_unit of the kit at {corner_name} is ({value}, {unit}); fanload writes pF")


def _save(path: Path, text: str) -> None:
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    os.replace(partial, path)


def _cell_text(path: Path) -> str:
    """The cell group of a per-cell file, as written."""
    text = path.read_text()
    starts = list(FIRST_CELL.finditer(text))
    if len(starts) != 1:
        raise FanloadError(f"expected one cell group in {path}, found {len(starts)}")
    start = text.rfind("\n", 0, starts[0].start()) + 1
    end = _closing(text, start, f"the cell group of {path}")

    group = text[start:end]
    name = re.match(r'\s*cell\s*\(\s*"([^"]+)"', group)
    if name is None or name.group(1) != path.stem:
        raise FanloadError(f"cell group in {path} is not named {path.stem}")
    return group


# ------------------------------------------------------------------------
# Library and header
# ------------------------------------------------------------------------

def _library(banner: str, name: str, head: dict, groups: list[str]) -> str:
    used = sorted({template for group in groups for template in TABLE_USE.findall(group)})
    lines = [banner, f'library ("{name}") {{']
    lines += _indent(_header_lines(head, used))
    for group in groups:
        lines += ["", group]
    lines += ["", "}", ""]
    return "\n".join(lines)


def _header_lines(head: dict, used: list[str]) -> list[str]:
    condition = head["operating_conditions"]
    load_value, load_unit = head["capacitive_load_unit"]

    lines = [_attribute("delay_model", head["delay_model"])]
    lines += [_attribute(key, head[key]) for key in ("time_unit", "voltage_unit", "leakage_power_unit",
                                                     "current_unit", "pulling_resistance_unit")]
    lines.append(f'capacitive_load_unit({_format(load_value)}, "{load_unit}");')
    lines.append(_attribute("default_operating_conditions", head["default_operating_conditions"]))
    lines += _block(f'operating_conditions ("{condition["name"]}")',
                    [_attribute(key, condition[key]) for key in ("voltage", "process", "temperature", "tree_type")])

    # Templates, power before delay as in the kit
    definitions = [_template_definition(name) for name in used]
    waveform = head["driver_waveform"]
    if waveform:
        shape = head["templates"][waveform["template"]]
        definitions.append(("lu_table_template", waveform["template"], shape["variables"], shape["shape"]))
    for kind in ("power_lut_template", "lu_table_template"):
        for group, name, variables, shape in sorted(definitions, key=lambda item: item[1]):
            if group != kind:
                continue
            body = [_attribute(f"variable_{n}", variable) for n, variable in enumerate(variables, 1)]
            for n, size in enumerate(shape, 1):
                body.append(f'index_{n}("{", ".join(str(k) for k in range(1, size + 1))}");')
            lines += _block(f'{kind} ("{name}")', body)

    if waveform:
        body = [f'index_1("{_row(waveform["index_1"])}");', f'index_2("{_row(waveform["index_2"])}");']
        if waveform["name"]:
            body.append(_attribute("driver_waveform_name", waveform["name"]))
        body += _values(_ramp(waveform["index_1"], waveform["index_2"], head))
        lines += _block(f'normalized_driver_waveform ("{waveform["template"]}")', body)

    lines += [f'voltage_map("{name}", {_format(value)});' for name, value in head["voltage_map"].items()]
    ordered = sorted(THRESHOLDS + ("slew_derate_from_library",) + NOMINAL)
    lines += [_attribute(key, head[key]) for key in ordered]
    return lines


def template_name(kind: str, table: Table) -> str:
    """Template of a table: delay, power (output), pin_power (input) or constraint."""
    rows, columns = len(table.index_1), len(table.index_2)
    if kind == "constraint":
        return f"vio_{rows}_{columns}_1" if columns else f"constraint_{rows}_0_1"
    if kind == "delay" and columns:
        return f"del_1_{rows}_{columns}"
    if kind == "power" and columns:
        return "power_outputs_1" if rows == columns == KIT_POWER_POINTS else f"power_outputs_1_{rows}_{columns}"
    if kind == "pin_power" and not columns:
        return "power_inputs_1" if rows == KIT_POWER_POINTS else f"power_inputs_1_{rows}"
    raise FanloadError(f"no template for a {kind} table of {rows} by {columns}")


def _template_definition(name: str) -> tuple[str, str, list[str], tuple[int, ...]]:
    """Group, name, variables and shape of a template, from its name."""
    delay = ["input_net_transition", "total_output_net_capacitance"]
    power = ["input_transition_time", "total_output_net_capacitance"]
    constraint = ["related_pin_transition", "constrained_pin_transition"]
    if match := re.fullmatch(r"del_1_(\d+)_(\d+)", name):
        return "lu_table_template", name, delay, (int(match[1]), int(match[2]))
    if match := re.fullmatch(r"vio_(\d+)_(\d+)_1", name):
        return "lu_table_template", name, constraint, (int(match[1]), int(match[2]))
    if match := re.fullmatch(r"constraint_(\d+)_0_1", name):
        return "lu_table_template", name, constraint[:1], (int(match[1]),)
    if name == "power_outputs_1":
        return "power_lut_template", name, power, (KIT_POWER_POINTS, KIT_POWER_POINTS)
    if match := re.fullmatch(r"power_outputs_1_(\d+)_(\d+)", name):
        return "power_lut_template", name, power, (int(match[1]), int(match[2]))
    if name == "power_inputs_1":
        return "power_lut_template", name, power[:1], (KIT_POWER_POINTS,)
    if match := re.fullmatch(r"power_inputs_1_(\d+)", name):
        return "power_lut_template", name, power[:1], (int(match[1]),)
    raise FanloadError(f"table template {name} is not one fanload writes")


# ------------------------------------------------------------------------
# Cell group
# ------------------------------------------------------------------------

def _cell_lines(result: CellResult, head: dict) -> list[str]:
    view = result.view
    where = f"cell {view.cell}"
    if not view.cell:
        raise FanloadError("cell result without a cell name")
    if not result.leakage:
        raise FanloadError(f"no leakage states for {where}")

    items = []
    for when, value in result.leakage:
        body = [_attribute("value", _positive_or_zero(value, f"leakage of {where}"))]
        if when:
            body.append(_attribute("when", when))
        items.append(("leakage_power", _block("leakage_power ()", body)))

    leakage = [value for _, value in result.leakage]
    items.append(("area", [_attribute("area", _positive(result.area, f"area of {where}"))]))
    items.append(("cell_leakage_power", [_attribute("cell_leakage_power", sum(leakage) / len(leakage))]))
    if view.always_on:
        items.append(("always_on", [_attribute("always_on", "true")]))
    if view.is_isolation:
        items.append(("is_isolation_cell", [_attribute("is_isolation_cell", "true")]))
    waveform = head["driver_waveform"]
    if waveform and waveform["name"]:
        items.append(("driver_waveform_fall", [_attribute("driver_waveform_fall", waveform["name"])]))
        items.append(("driver_waveform_rise", [_attribute("driver_waveform_rise", waveform["name"])]))
    if view.latch:
        items.append(("latch", _latch(view)))

    items += _pg_pins(view, head)
    _check_arcs(result)
    _check_constraints(result)
    for name in sorted(view.inputs + view.outputs):
        items.append(("pin", _input_pin(result, name) if name in view.inputs else _output_pin(result, name)))

    return _indent(_block(f'cell ("{view.cell}")', _ordered(items, first="leakage_power")))


def _pg_pins(view: CellView, head: dict) -> list[tuple[str, list[str]]]:
    wells = {pg.pg_type: name for name, pg in view.pg_pins.items() if pg.pg_type in WELL_TYPES}
    items = []
    for name, pg in view.pg_pins.items():
        if pg.pg_type not in PG_TYPES:
            raise FanloadError(f"pg_pin {name} of cell {view.cell} has an unknown pg_type {pg.pg_type!r}")
        if name not in head["voltage_map"]:
            raise FanloadError(f"pg_pin {name} of cell {view.cell} is not in the kit's voltage_map")

        body = [_attribute("pg_type", pg.pg_type), _attribute("voltage_name", name)]
        if pg.pg_type in WELL_TYPES:
            body.append(_attribute("physical_connection", "device_layer"))
        # A rail that reaches no device takes the well of its type.
        bias = pg.related_bias or (wells.get("nwell") if pg.pg_type in POWER_TYPES else
                                   wells.get("pwell") if pg.pg_type in GROUND_TYPES else None)
        if bias:
            body.append(_attribute("related_bias_pin", bias))
        items.append(("pg_pin", _block(f'pg_pin ("{name}")', sorted(body))))
    return sorted(items, key=lambda item: item[1][0])


def _latch(view: CellView) -> list[str]:
    latch = view.latch
    if not all((latch.state, latch.state_n, latch.data_in, latch.enable)):
        raise FanloadError(f"latch of cell {view.cell} lacks a state, data_in or enable: {latch}")
    body = [_attribute("data_in", latch.data_in), _attribute("enable", latch.enable)]
    return _block(f'latch ("{latch.state}","{latch.state_n}")', body)


def _input_pin(result: CellResult, name: str) -> list[str]:
    pin = _pin(result.view, name, "input")
    where = f"input {name} of cell {result.view.cell}"
    if name not in result.capacitance:
        raise FanloadError(f"no capacitance for {where}")
    rise, fall = (_positive(value, f"capacitance of {where}") for value in result.capacitance[name])

    items = [("direction", [_attribute("direction", "input")]),
             ("capacitance", [_attribute("capacitance", (rise + fall) / 2)]),
             ("rise_capacitance", [_attribute("rise_capacitance", rise)]),
             ("fall_capacitance", [_attribute("fall_capacitance", fall)]),
             ("max_transition", [_attribute("max_transition", _limit(result.max_transition, name, where))])]
    items += _related_rails(pin, where)
    if pin.clock:
        items.append(("clock", [_attribute("clock", "true")]))

    if pin.isolation:
        if pin.isolation not in ("enable", "data"):
            raise FanloadError(f"{where} has an unknown isolation role {pin.isolation!r}")
        key = f"isolation_cell_{pin.isolation}_pin"
        items.append((key, [_attribute(key, "true")]))

    power = result.pin_power.get(name)
    if power:
        unknown = set(power) - set(POWER_KINDS)
        if unknown:
            raise FanloadError(f"pin power of {where} has unknown tables {sorted(unknown)}")
        body = [(kind, _table(kind, template_name("pin_power", power[kind]), power[kind], f"{kind} of {where}"))
                for kind in POWER_KINDS if power.get(kind) is not None]
        items.append(("internal_power", _block("internal_power ()", _ordered(body))))

    for tables in result.constraints:
        if tables.arc.pin == name:
            items.append(("timing", _constraint_timing(tables, result.view.cell)))

    return _block(f'pin ("{name}")', _ordered(items))


def _output_pin(result: CellResult, name: str) -> list[str]:
    view = result.view
    pin = _pin(view, name, "output")
    where = f"output {name} of cell {view.cell}"
    if not view.functions.get(name):
        raise FanloadError(f"no function for {where}")

    items = [("direction", [_attribute("direction", "output")]),
             ("function", [_attribute("function", _function(view, name))]),
             ("max_capacitance", [_attribute("max_capacitance", _limit(result.max_capacitance, name, where))]),
             ("max_transition", [_attribute("max_transition", _limit(result.max_transition, name, where))])]
    items += _related_rails(pin, where)
    if not pin.power_down_function:
        raise FanloadError(f"no power_down_function for {where}")
    items.append(("power_down_function", [_attribute("power_down_function", pin.power_down_function)]))

    arcs = [tables for tables in result.arcs if tables.arc.pin == name]
    per_pin = {}
    for tables in arcs:
        per_pin[tables.arc.related_pin] = per_pin.get(tables.arc.related_pin, 0) + 1
    for tables in arcs:
        conditional = per_pin[tables.arc.related_pin] > 1
        power = _arc_power(tables, conditional, where)
        if power:
            items.append(("internal_power", power))
        items.append(("timing", _arc_timing(tables, view.cell, conditional)))

    return _block(f'pin ("{name}")', _ordered(items))


def _function(view: CellView, name: str) -> str:
    """The output's function; a latch's state bare, since Yosys's dfflibmap matches "IQ" but not "(IQ)"."""
    function = view.functions[name]
    if view.latch and function.strip("() ") in (view.latch.state, view.latch.state_n):
        return function.strip("() ")
    return function


def _arc_timing(tables: ArcTables, cell: str, conditional: bool) -> list[str]:
    arc = tables.arc
    at = f"arc {arc.key} of cell {cell}" + (f" when {arc.when}" if arc.when else "")
    body = []
    for kind in DELAY_KINDS:
        table = getattr(tables, kind)
        if table is not None:
            body.append((kind, _table(kind, template_name("delay", table), table, f"{kind} of {at}")))
    if not body:
        raise FanloadError(f"no delay tables for {at}")

    body.append(("related_pin", [_attribute("related_pin", arc.related_pin)]))
    body.append(("timing_sense", [_attribute("timing_sense", arc.timing_sense)]))
    body.append(("timing_type", [_attribute("timing_type", arc.timing_type)]))
    if conditional:
        body.append(("when", [_attribute("when", arc.when)]))
    return _block("timing ()", _ordered(body))


def _constraint_timing(tables: ConstraintTables, cell: str) -> list[str]:
    arc = tables.arc
    at = f"{arc.timing_type} arc {arc.key} of cell {cell}"
    body = []
    for kind in CONSTRAINT_KINDS:
        table = getattr(tables, kind)
        if table is not None:
            body.append((kind, _table(kind, template_name("constraint", table), table, f"{kind} of {at}")))

    if arc.timing_type == "min_pulse_width" and arc.related_output_pin:
        body.append(("related_output_pin", [_attribute("related_output_pin", arc.related_output_pin)]))
    body.append(("related_pin", [_attribute("related_pin", arc.related_pin)]))
    body.append(("timing_type", [_attribute("timing_type", arc.timing_type)]))
    return _block("timing ()", _ordered(body))


def _arc_power(tables: ArcTables, conditional: bool, where: str) -> list[str]:
    arc = tables.arc
    body = []
    for kind in POWER_KINDS:
        table = getattr(tables, kind)
        if table is not None:
            at = f"{kind} of arc {arc.key} of {where}"
            body.append((kind, _table(kind, template_name("power", table), table, at)))
    if not body:
        return []
    body.append(("related_pin", [_attribute("related_pin", arc.related_pin)]))
    if conditional:
        body.append(("when", [_attribute("when", arc.when)]))
    return _block("internal_power ()", _ordered(body))


def _check_arcs(result: CellResult) -> None:
    view = result.view
    where = f"cell {view.cell}"

    def identity(arc) -> tuple:
        return (arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when)

    expected = [identity(arc) for arc in view.arcs]
    given = [identity(tables.arc) for tables in result.arcs]
    if len(set(given)) != len(given):
        raise FanloadError(f"{where} has the same arc twice in its results")
    # An arc whose model misses is left out and listed, so fewer arcs than the view holds is allowed.
    extra = set(given) - set(expected)
    if extra:
        raise FanloadError(f"arcs of {where} are not in its view: {sorted(extra)}")

    pairs: dict[tuple[str, str], list[str]] = {}
    for tables in result.arcs:
        arc = tables.arc
        if arc.pin not in view.outputs or arc.related_pin not in view.inputs:
            raise FanloadError(f"arc {arc.key} of {where} does not run from an input to an output")
        if arc.timing_sense not in SENSES:
            raise FanloadError(f"arc {arc.key} of {where} has an unknown timing_sense {arc.timing_sense!r}")
        if not arc.timing_type:
            raise FanloadError(f"arc {arc.key} of {where} has no timing_type")
        pairs.setdefault((arc.pin, arc.related_pin), []).append(arc.when)
    for (pin, related), conditions in pairs.items():
        if len(conditions) > 1 and (not all(conditions) or len(set(conditions)) != len(conditions)):
            raise FanloadError(f"arcs {related}->{pin} of {where} need a distinct when each")


def _check_constraints(result: CellResult) -> None:
    view = result.view
    seen = set()
    for tables in result.constraints:
        arc = tables.arc
        at = f"{arc.timing_type or 'untyped'} arc {arc.key} of cell {view.cell}"
        if arc.timing_type not in CONSTRAINT_TYPES:
            raise FanloadError(f"{at} is not a constraint fanload writes; it writes {', '.join(CONSTRAINT_TYPES)}")
        if arc.pin not in view.inputs or arc.related_pin not in view.inputs:
            raise FanloadError(f"{at} does not constrain an input against an input")
        if (arc.pin, arc.related_pin, arc.timing_type) in seen:
            raise FanloadError(f"{at} is given twice in its results")
        seen.add((arc.pin, arc.related_pin, arc.timing_type))

        given = [kind for kind in CONSTRAINT_KINDS if getattr(tables, kind) is not None]
        if arc.timing_type == "min_pulse_width":
            if not given:
                raise FanloadError(f"{at} has neither rise_constraint nor fall_constraint")
            if any(getattr(tables, kind).index_2 for kind in given):
                raise FanloadError(f"{at} has a table of two axes; a pulse width has one")
            if arc.related_output_pin and arc.related_output_pin not in view.outputs:
                raise FanloadError(f"{at} names {arc.related_output_pin}, not an output, as related_output_pin")
        elif len(given) != len(CONSTRAINT_KINDS):
            missing = [kind for kind in CONSTRAINT_KINDS if kind not in given]
            raise FanloadError(f"{at} has no {' and no '.join(missing)}")


def _pin(view: CellView, name: str, direction: str):
    pin = view.pins.get(name)
    if pin is None or pin.direction != direction:
        raise FanloadError(f"{direction} pin {name} of cell {view.cell} not found in its view")
    return pin


def _related_rails(pin, where: str) -> list[tuple[str, list[str]]]:
    if not pin.related_power or not pin.related_ground:
        raise FanloadError(f"related power or ground pin not found for {where}")
    return [("related_ground_pin", [_attribute("related_ground_pin", pin.related_ground)]),
            ("related_power_pin", [_attribute("related_power_pin", pin.related_power)])]


def _limit(limits: dict[str, float], name: str, where: str) -> float:
    if name not in limits:
        raise FanloadError(f"no limit for {where}")
    return _positive(limits[name], f"limit of {where}")


# ------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------

def _table(kind: str, template: str, table: Table, where: str) -> list[str]:
    try:
        interp.check(table)
    except FanloadError as error:
        raise FanloadError(f"{where}: {error}") from None

    body = [f'index_1("{_row(table.index_1)}");']
    if table.index_2:
        body.append(f'index_2("{_row(table.index_2)}");')
    body += _values(table.values)
    return _block(f'{kind} ("{template}")', body)


def _values(rows: list[list[float]]) -> list[str]:
    quoted = [f'"{_row(row)}"' for row in rows]
    if len(quoted) == 1:
        return [f"values({quoted[0]});"]
    lines = [f"values({quoted[0]}, \\"]
    lines += [f"{INDENT}{row}, \\" for row in quoted[1:-1]]
    lines.append(f"{INDENT}{quoted[-1]});")
    return lines


def _row(numbers) -> str:
    return ", ".join(_format(number) for number in numbers)


def _format(number: float) -> str:
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise FanloadError(f"value {number!r} is not a finite number")
    return f"{round(number, DECIMALS) + 0.0:.{DECIMALS}f}"


def _attribute(name: str, value) -> str:
    text = f'"{value}"' if isinstance(value, str) else _format(value)
    return f"{name} : {text};"


def _block(head: str, body: list[str]) -> list[str]:
    return [f"{head} {{"] + _indent(body) + ["}"]


def _indent(lines: list[str]) -> list[str]:
    return [INDENT + line if line else line for line in lines]


def _ordered(items: list[tuple[str, list[str]]], first: str = "") -> list[str]:
    """Lines of the items in the kit's order: alphabetical by keyword, repeats as given."""
    ordered = sorted(items, key=lambda item: (item[0] != first, item[0]))
    return [line for _, lines in ordered for line in lines]


def _positive(value: float, where: str) -> float:
    if _number(value, where) <= 0:
        raise FanloadError(f"{where} is not positive: {value!r}")
    return value


def _positive_or_zero(value: float, where: str) -> float:
    if _number(value, where) < 0:
        raise FanloadError(f"{where} is negative: {value!r}")
    return value
