# ------------------------------------------------------------------------
# verify.py  Unseen points between the table indices
# ------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from . import interp
from .characterize import DIGITS, Point
from .model import FanloadError, Table

BOUND_PCT = 5.0      # of the simulated figure
BOUND_PS  = 2.0      # where this is larger

DELAY_KINDS      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")


@dataclass(frozen=True)
class Miss:
    point:  Point
    axis:   str          # both, index_1 or index_2: which indices the point lies between
    table:  str          # delay, transition, rise_constraint or fall_constraint
    error:  float        # ns, table less simulation
    bound:  float        # ns

    @property
    def ratio(self) -> float:
        return abs(self.error) / self.bound


def _middles(values: list[float]) -> list[float]:
    return [round((low + high) / 2, DIGITS) for low, high in zip(values, values[1:])]


def midpoints(index_1: list[float], index_2: list[float]) -> list[tuple[Point, str]]:
    """Every two-axis midpoint, then every one-axis midpoint, in a fixed order; a table of one axis has
    index_1 midpoints only, with no second variable."""
    rows, columns = _middles(index_1), _middles(index_2)
    if not index_2:
        return [(Point(x, None), "index_1") for x in rows]
    points = [(Point(x, y), "both") for x in rows for y in columns]
    points += [(Point(x, y), "index_1") for x in rows for y in index_2]
    points += [(Point(x, y), "index_2") for x in index_1 for y in columns]
    return points


def bound(simulated: float, pct: float = BOUND_PCT, ps: float = BOUND_PS) -> float:
    """Allowed error in ns: the percentage of the figure or the absolute floor, the larger."""
    return max(abs(simulated) * pct / 100.0, ps * 1e-3)


def allowed(predicted: float, pct: float = BOUND_PCT, ps: float = BOUND_PS) -> tuple[float, float]:
    """The values, in ns, whose bound admits the predicted figure: every value with
    abs(predicted - value) <= bound(value) lies in this interval."""
    share, floor = pct / 100.0, ps * 1e-3
    near, far = predicted / (1 + share), predicted / (1 - share)
    return min(predicted - floor, near, far), max(predicted + floor, near, far)


def compare(table: Table, name: str, points: list[tuple[Point, str]],
            simulated: list[float | None], pct: float = BOUND_PCT, ps: float = BOUND_PS) -> list[Miss]:
    """Every point's error against its bound, worst first."""
    if len(points) != len(simulated):
        raise FanloadError(f"{name}: {len(points)} unseen points but {len(simulated)} results")
    found = []
    for (point, axis), value in zip(points, simulated):
        if value is None:
            raise FanloadError(f"{name}: no simulated figure at {point.transition} ns, {point.load}")
        predicted = interp.lookup(table, point.transition, point.load)
        found.append(Miss(point, axis, name, predicted - value, bound(value, pct, ps)))
    return sorted(found, key=lambda miss: miss.ratio, reverse=True)


def refined(index_1: list[float], index_2: list[float], misses: list[Miss]) -> tuple[list[float], list[float]]:
    """Indices with a value added between the two that each missed point lies between."""
    rows, columns = set(index_1), set(index_2)
    for miss in misses:
        if miss.ratio <= 1.0:
            continue
        if miss.axis in ("both", "index_1"):
            rows.add(miss.point.transition)
        if miss.axis in ("both", "index_2"):
            columns.add(miss.point.load)
    return sorted(rows), sorted(columns)


# ------------------------------------------------------------------------
# Tables read back from a written Liberty file
# ------------------------------------------------------------------------

@dataclass
class WrittenArc:
    pin:             str
    related_pin:     str
    timing_sense:    str
    when:            str
    tables:          dict[str, Table]
    max_capacitance: float | None = None
    timing_type:     str = "combinational"


def text_value(value) -> str:
    return str(getattr(value, "value", value)).strip('"')


def index_values(group, key: str, where: str) -> list[float]:
    raw = group[key] if key in group else None
    if raw is None:
        raise FanloadError(f"{key} missing in {where}")
    parts = raw if isinstance(raw, list) else [raw]
    try:
        return [round(float(text), DIGITS) for part in parts for text in text_value(part).split(",")]
    except ValueError:
        raise FanloadError(f"unparsed {key} in {where}") from None


def written_cell(path, names: list[str]):
    """Parsed group of the first of the names that a written Liberty file holds."""
    from liberty.parser import parse_liberty

    try:
        text = open(path).read()
    except OSError:
        raise FanloadError(f"Liberty file not found: {path}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise FanloadError(f"cannot parse {path}: {error}") from None
    for name in names:
        groups = [g for g in library.get_groups("cell") if text_value(g.args[0]) == name]
        if groups:
            return groups[0]
    raise FanloadError(f"cell {' or '.join(names)} not found in {path}")


def written_table(group, where: str, axes: int) -> Table:
    """One table group with its own indices; a table of one axis has no index_2."""
    index_1 = index_values(group, "index_1", where)
    index_2 = index_values(group, "index_2", where) if axes == 2 else []
    if axes == 1 and "index_2" in group:
        raise FanloadError(f"{where}: a table of one axis has an index_2")
    try:
        values = group.get_array("values").tolist()
    except Exception:
        raise FanloadError(f"unparsed values in {where}") from None
    table = Table(index_1, index_2, values)
    try:
        interp.check(table)
    except FanloadError as error:
        raise FanloadError(f"{where}: {error}") from None
    return table


def read_written(path, cell: str, kinds: tuple[str, ...] = DELAY_KINDS) -> list[WrittenArc]:
    """Tables of the given kinds in every timing group of one cell that holds them: delay and transition
    (the default) or the constraint tables of a latch."""
    found = []
    for pin in written_cell(path, [cell]).get_groups("pin"):
        limit = float(pin["max_capacitance"]) if "max_capacitance" in pin else None
        for timing in pin.get_groups("timing"):
            where = f"{cell} pin {text_value(pin.args[0])} in {path}"
            timing_type = text_value(timing["timing_type"]) if "timing_type" in timing else "combinational"
            axes = 1 if timing_type == "min_pulse_width" else 2
            tables = {}
            for kind in kinds:
                groups = timing.get_groups(kind)
                if len(groups) > 1:
                    raise FanloadError(f"{where}: a timing group against {text_value(timing['related_pin'])} holds "
                                       f"{len(groups)} {kind} tables")
                for group in groups:
                    tables[kind] = written_table(group, f"{kind} of {where}", axes)

            # Setup, hold and pulse width groups sit on input pins, which have no max_capacitance.
            if not tables:
                continue
            found.append(WrittenArc(
                pin=text_value(pin.args[0]),
                related_pin=text_value(timing["related_pin"]),
                timing_sense=text_value(timing["timing_sense"]) if "timing_sense" in timing else "",
                when=text_value(timing["when"]) if "when" in timing else "",
                tables=tables, max_capacitance=limit, timing_type=timing_type))
    return found


def beyond_tables(arcs: list[WrittenArc]) -> list[str]:
    """Pins whose max_capacitance permits loads past the last simulated load of a table."""
    found = []
    for arc in arcs:
        if arc.max_capacitance is None:
            found.append(f"{arc.related_pin}->{arc.pin}: output has no max_capacitance")
            continue
        for kind, table in sorted(arc.tables.items()):
            if arc.max_capacitance > table.index_2[-1] * (1 + 1e-9):
                found.append(f"{arc.related_pin}->{arc.pin} {kind}: max_capacitance {arc.max_capacitance} pF "
                             f"past the last load {table.index_2[-1]} pF")
    return found
