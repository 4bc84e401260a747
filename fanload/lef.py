# ------------------------------------------------------------------------
# lef.py  Cell area from the kit LEF
# ------------------------------------------------------------------------

from __future__ import annotations

import functools
import re
from pathlib import Path

from . import kit
from .model import FanloadError

AREA_DECIMALS = 4

MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
SIZE  = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


def area(cell: str, path: Path | None = None) -> float:
    """Width times height of the cell's MACRO, in square micrometres."""
    path = Path(path) if path is not None else kit.lef()
    name = kit.full_name(cell)

    macros = _macros(str(path))
    if name not in macros:
        raise FanloadError(f"cell {name} has no MACRO in {path}")

    sizes = SIZE.findall(macros[name])
    if len(sizes) != 1:
        raise FanloadError(f"MACRO {name} in {path} has {len(sizes)} SIZE lines, expected 1")
    try:
        width, height = (float(text) for text in sizes[0])
    except ValueError:
        raise FanloadError(f"MACRO {name} in {path} has an unreadable SIZE {' BY '.join(sizes[0])}") from None
    if width <= 0 or height <= 0:
        raise FanloadError(f"MACRO {name} in {path} has a SIZE that is not positive")

    return round(width * height, AREA_DECIMALS)


@functools.lru_cache(maxsize=4)
def _macros(path: str) -> dict[str, str]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FanloadError(f"LEF file not readable: {path} ({error.strerror})") from None
    return {match.group(1): match.group(2) for match in MACRO.finditer(text)}
