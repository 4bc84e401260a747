# ------------------------------------------------------------------------
# models.py  Device model subset of a kit library section
# ------------------------------------------------------------------------

from __future__ import annotations

import functools
import hashlib
import os
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice
from .model import FanloadError

# lpflow cells and the study inverter
DEVICES = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8",
)

BIN   = re.compile(r"\.\d+$")
TOKEN = re.compile(r"[^\s=(){}'\",]+")


@dataclass(frozen=True)
class Line:
    """One line of a model file and where it was read."""
    text:   str
    path:   Path
    number: int                          # from 1

    @property
    def where(self) -> str:
        return f"{self.path}:{self.number}"


@dataclass
class Block:
    """Lines of the flattened section: kept text, or one definition."""
    lines:      list[str]
    name:       str = ""                 # subcircuit or model name, lower case; empty for text
    references: set[str] = field(default_factory=set)


# ------------------------------------------------------------------------
# Reading the section
# ------------------------------------------------------------------------

def _words(line: str) -> list[str]:
    return line.split()


def _keyword(line: str) -> str:
    words = _words(line)
    return words[0].lower() if words else ""


def _unquote(text: str) -> str:
    return text.strip("\"'")


def _read(path: Path, included_from: Line | None) -> list[Line]:
    if not path.is_file():
        where = f" (included from {included_from.where})" if included_from else ""
        raise FanloadError(f"model file not found: {path}{where}")
    return [Line(text, path, number)
            for number, text in enumerate(path.read_text(errors="replace").splitlines(), start=1)]


def section_lines(library: Path, section: str) -> list[Line]:
    """Body of one .lib section, between its .lib and .endl lines."""
    lines = _read(library, None)
    body, start = [], None
    for line in lines:
        words = _words(line.text)
        keyword = words[0].lower() if words else ""
        if start is None:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                start = line
            continue
        if keyword == ".endl":
            return body
        body.append(line)
    if start is not None:
        raise FanloadError(f"{start.where}: section {section} has no .endl")
    raise FanloadError(f"section {section} not found in {library}")


def flatten(lines: list[Line], origin: Path, chain: tuple[Path, ...] = ()) -> list[Line]:
    """Lines with every .include and .lib call replaced by the lines it names."""
    flat = []
    for line in lines:
        words = _words(line.text)
        keyword = words[0].lower() if words else ""
        if keyword in (".include", ".inc") and len(words) >= 2:
            target = (origin.parent / _unquote(words[1])).resolve()
            if target in chain:
                raise FanloadError(f"{line.where}: model file {target} includes itself")
            flat += flatten(_read(target, line), target, chain + (target,))
        elif keyword == ".lib" and len(words) == 3:
            target = (origin.parent / _unquote(words[1])).resolve()
            _read(target, line)
            flat += flatten(section_lines(target, words[2]), target, chain + (target,))
        else:
            flat.append(line)
    return flat


# ------------------------------------------------------------------------
# Definitions
# ------------------------------------------------------------------------

def _is_continuation(line: str) -> bool:
    return line.lstrip().startswith("+")


def _is_comment(line: str) -> bool:
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def _instance_references(lines: list[str]) -> set[str]:
    """Names used by the element lines of a definition, continuations included."""
    found, element = set(), False
    for line in lines[1:]:
        if _is_comment(line):
            continue
        if not _is_continuation(line):
            element = not line.lstrip().startswith(".")
        if element:
            found.update(token.lower() for token in TOKEN.findall(line.lstrip("+ ")))
    return found


def _definition(lines: list[Line], position: int) -> tuple[Block | None, int]:
    """Definition that starts at position, or None for a line of text, and the position after it."""
    line = lines[position]
    words = _words(line.text)
    keyword = words[0].lower() if words else ""

    # subcircuit up to its own .ends
    if keyword == ".subckt":
        if len(words) < 2:
            raise FanloadError(f"{line.where}: .subckt without a name")
        depth, end = 0, position
        while end < len(lines):
            inner = _keyword(lines[end].text)
            depth += inner == ".subckt"
            depth -= inner == ".ends"
            if depth == 0:
                break
            end += 1
        if end == len(lines):
            raise FanloadError(f"{line.where}: subcircuit {words[1]} has no .ends")
        body = [item.text for item in lines[position:end + 1]]
        return Block(body, words[1].lower(), _instance_references(body)), end + 1

    # model card and its continuation lines
    if keyword == ".model" and len(words) >= 2:
        end, last = position + 1, position
        while end < len(lines) and (_is_continuation(lines[end].text) or _is_comment(lines[end].text)):
            if _is_continuation(lines[end].text):
                last = end
            end += 1
        card = [item.text for item in lines[position:last + 1]]
        return Block(card, BIN.sub("", words[1].lower())), last + 1

    if keyword == ".ends":
        raise FanloadError(f"{line.where}: .ends without .subckt: {line.text.strip()}")
    return None, position + 1


def blocks(lines: list[Line], origin: Path) -> list[Block]:
    """Top-level text, subcircuits and model cards, in their order."""
    found: list[Block] = []
    text: list[str] = []
    position = 0
    while position < len(lines):
        block, after = _definition(lines, position)

        # A pass that does not move on stops the scan, so a faulty step fails instead of looping.
        if after <= position:
            line = lines[position]
            raise FanloadError(f"{line.where}: the scan of model library {origin} does not move past "
                               f"{line.text.strip()!r}")

        if block is None:
            text += [line.text for line in lines[position:after]]
        else:
            found += [Block(text), block]
            text = []
        position = after
    found.append(Block(text))
    return [block for block in found if block.lines]


def needed(found: list[Block], devices: tuple[str, ...], library: Path) -> set[str]:
    """Definitions the devices use, followed through every reference."""
    defined = {block.name for block in found if block.name}
    missing = [device for device in devices if device.lower() not in defined]
    if missing:
        raise FanloadError(f"device {', '.join(missing)} not defined in {library}")

    references: dict[str, set[str]] = {}
    for block in found:
        if block.name:
            references.setdefault(block.name, set()).update(block.references & defined)
        else:
            top = _instance_references([""] + block.lines) & defined
            if top:
                references.setdefault("", set()).update(top)

    keep: set[str] = set()
    todo = [device.lower() for device in devices] + sorted(references.get("", ()))
    while todo:
        name = todo.pop()
        if name in keep:
            continue
        keep.add(name)
        todo += sorted(references.get(name, set()) - keep)
    return keep


# ------------------------------------------------------------------------
# Subset text and file
# ------------------------------------------------------------------------

def subset_text(library: Path, section: str, devices: tuple[str, ...] = DEVICES) -> str:
    """The section with only the definitions the devices use; every other statement kept."""
    library = Path(library).resolve()
    flat = flatten(section_lines(library, section), library, (library,))
    found = blocks(flat, library)
    keep = needed(found, devices, library)
    lines = [f"* model subset of {library} section {section}",
             f"* devices  {' '.join(devices)}"]
    for block in found:
        if not block.name or block.name in keep:
            lines += block.lines
    return "\n".join(lines) + "\n"


def digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


@functools.cache
def _subset(library: Path, section: str, devices: tuple[str, ...]) -> tuple[str, str]:
    text = subset_text(library, section, devices)
    return text, digest(text)


_lock    = threading.Lock()
_checked: set[Path] = set()


def subset(library: Path, section: str, devices: tuple[str, ...] = DEVICES,
           folder: Path | None = None) -> tuple[Path, str]:
    """Path and SHA-256 of the subset file, written once under the build folder."""
    library = Path(library).resolve()
    where = Path(folder or ngspice.BUILD / "models").resolve()
    with _lock:
        text, key = _subset(library, section, tuple(devices))
        path = where / f"{library.parent.name}_{section}_{key[:16]}.spice"

        # a file left by another run is read once, and written again if its text differs
        if path in _checked and path.is_file():
            return path, key
        if not path.is_file() or digest(path.read_text()) != key:
            where.mkdir(parents=True, exist_ok=True)
            temporary = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
            temporary.write_text(text)
            os.replace(temporary, path)
        _checked.add(path)
        return path, key
