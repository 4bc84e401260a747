# ------------------------------------------------------------------------
# netlist.py  Reader of the kit's SPICE subcircuits
# ------------------------------------------------------------------------

from __future__ import annotations

import functools
import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from lark import Lark, Token, Transformer, UnexpectedInput, v_args
from lark.exceptions import VisitError

from . import kit
from .model import Cell, Device, FanloadError

GRAMMAR = Path(__file__).resolve().parent / "netlist.lark"

SUFFIXES = {
    "t":   Decimal("1e12"),
    "g":   Decimal("1e9"),
    "meg": Decimal("1e6"),
    "k":   Decimal("1e3"),
    "mil": Decimal("25.4e-6"),
    "m":   Decimal("1e-3"),
    "u":   Decimal("1e-6"),
    "n":   Decimal("1e-9"),
    "p":   Decimal("1e-12"),
    "f":   Decimal("1e-15"),
    "a":   Decimal("1e-18"),
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
FIELD  = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)\s*$", re.IGNORECASE)

MODEL_PREFIX = "sky130_fd_pr__"
SINGLE_PARAMS = ("m", "mult", "nf")


@functools.cache
def parser() -> Lark:
    return Lark(GRAMMAR.read_text(), parser="lalr", lexer="contextual")


def spice_number(text: str) -> float:
    """Value of a SPICE number with an optional scale suffix (420000u is 0.42)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    mantissa, suffix = match.groups()
    try:
        value = Decimal(mantissa)
    except InvalidOperation:
        raise ValueError(f"not a SPICE number: {text!r}") from None
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return float(value)


def scaled(text: str, scale: float) -> float:
    """A bare number as given, or a SPICE number times scale (2f at 1e15 is 2, in fF)."""
    match = FIELD.match(text)
    if not match:
        raise ValueError(f"{text.strip()!r} is not a number")
    number, suffix = match.groups()
    if not suffix:
        return float(number)
    try:
        return spice_number(number + suffix) * scale
    except (ValueError, KeyError):
        raise ValueError(f"{text.strip()!r} has the unknown suffix {suffix!r}") from None


def device_kind(model: str) -> str:
    if not model.startswith(MODEL_PREFIX):
        return ""
    kinds = [kind for kind in ("nfet", "pfet") if kind in model]
    return kinds[0] if len(kinds) == 1 else ""


# ------------------------------------------------------------------------
# Subcircuit block
# ------------------------------------------------------------------------

def find_block(lines: list[str], names: list[str], path: Path) -> tuple[int, list[str]]:
    """Index of the .subckt line of the first name found and its lines up to .ends."""
    starts = {}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in names:
            starts.setdefault(words[1], index)
    found = [name for name in names if name in starts]
    if not found:
        raise FanloadError(f"cell {names[0]} not found in {path}")
    name, start = found[0], starts[found[0]]

    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".ends":
            return start, lines[start:index + 1]
        if keyword == ".subckt":
            break
    raise FanloadError(f"{path}:{start + 1}: cell {name} has no .ends")


class _Builder(Transformer):
    def __init__(self, path: Path, first_line: int, lines: list[str]):
        super().__init__()
        self.path = path
        self.first_line = first_line
        self.lines = lines

    def fail(self, token: Token, message: str) -> FanloadError:
        line = self.first_line + token.line - 1
        text = self.lines[token.line - 1].rstrip("\r\n")
        return FanloadError(f"{self.path}:{line}: {message}: {text!r}")

    @v_args(inline=True)
    def param(self, key: Token, value: Token):
        try:
            number = spice_number(str(value))
        except ValueError:
            raise self.fail(value, f"garbled value {key}={value}") from None
        return key.lower(), number

    def header(self, children):
        return [str(word) for word in children[2:]]

    def instance(self, children):
        name = children[0]
        words = [child for child in children[1:] if isinstance(child, Token)]
        params = dict(child for child in children[1:] if isinstance(child, tuple))
        if not words:
            raise self.fail(name, f"instance {name} has no model")
        *nodes, model = [str(word) for word in words]
        kind = device_kind(model)
        if not kind:
            raise self.fail(name, f"instance {name} of {model} is not a sky130_fd_pr transistor; only flat transistor netlists are supported")
        if len(nodes) != 4:
            raise self.fail(name, f"transistor {name} has {len(nodes)} terminals, expected drain gate source body")
        for key in ("w", "l"):
            if key not in params:
                raise self.fail(name, f"transistor {name} has no {key}=")
        for key in SINGLE_PARAMS:
            if params.get(key, 1.0) != 1.0:
                raise self.fail(name, f"transistor {name} has {key}={params[key]:g}, only single devices are supported")
        if params["w"] <= 0 or params["l"] <= 0:
            raise self.fail(name, f"transistor {name} has a size that is not positive")
        drain, gate, source, body = nodes
        return Device(str(name), kind, model, drain, gate, source, body,
                      width=params["w"], length=params["l"],
                      line=self.first_line + name.line - 1)

    def subckt(self, children):
        return children[0], [child for child in children[1:] if isinstance(child, Device)]

    def start(self, children):
        return children[0]


# ------------------------------------------------------------------------
# Public reader
# ------------------------------------------------------------------------

def parse_block(text: str, path: Path, first_line: int) -> tuple[list[str], list[Device]]:
    lines = text.splitlines(keepends=True)
    try:
        tree = parser().parse(text)
    except UnexpectedInput as error:
        row = error.line if error.line and error.line > 0 else len(lines)
        shown = lines[row - 1].rstrip("\r\n") if 0 < row <= len(lines) else ""
        raise FanloadError(f"{path}:{first_line + row - 1}: cannot read line: {shown!r}") from None
    try:
        ports, devices = _Builder(path, first_line, lines).transform(tree)
    except VisitError as error:
        if isinstance(error.orig_exc, FanloadError):
            raise error.orig_exc from None
        raise

    if len(set(ports)) != len(ports):
        raise FanloadError(f"{path}:{first_line}: repeated port in {ports}")
    seen: set[str] = set()
    for device in devices:
        if device.name in seen:
            raise FanloadError(f"{path}:{device.line}: instance {device.name} appears twice")
        seen.add(device.name)
    return ports, devices


def read_cell(name: str, path: str | Path | None = None) -> Cell:
    """Cell name (short or full) as written in the SPICE netlist at path."""
    path = Path(path) if path is not None else kit.spice_netlist()
    if not path.is_file():
        raise FanloadError(f"netlist file not found: {path}")
    # A netlist written for the tests may name a cell outside the kit's naming.
    names = list(dict.fromkeys([kit.full_name(name), name]))
    lines = path.read_text().splitlines(keepends=True)
    start, block = find_block(lines, names, path)
    found = block[0].split()[1]
    text = "".join(block)
    ports, devices = parse_block(text, path, start + 1)
    if not devices:
        raise FanloadError(f"{path}:{start + 1}: cell {found} holds no transistors")
    return Cell(found, ports, devices, text, str(path))
