# ------------------------------------------------------------------------
# kit.py  Kit paths, corners and project settings
# ------------------------------------------------------------------------

from __future__ import annotations

import functools
import json
import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .model import FanloadError

LIBRARY = "sky130_fd_sc_hd"
ROOT    = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Corner:
    name:   str      # as the kit's Liberty file, tt_025C_1v80
    models: str      # section of the combined model library
    vdd:    float
    temp:   float
    library: str = "combined"    # model library under libs.tech


# ------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------

@functools.cache
def settings() -> dict:
    path = ROOT / "fanload.toml"
    if not path.is_file():
        raise FanloadError(f"settings file not found: {path}")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def corner(name: str) -> Corner:
    table = settings().get("corner", {})
    if name not in table:
        raise FanloadError(f"unknown corner {name!r}; fanload.toml names {', '.join(sorted(table))}")
    entry = table[name]
    return Corner(name, entry["models"], float(entry["vdd"]), float(entry["temp"]))


def corner_name(given: str) -> str:
    """Full corner name from itself or from a model section that names exactly one corner."""
    table = settings().get("corner", {})
    if given in table:
        return given
    named = [name for name, entry in table.items() if entry.get("models") == given]
    if len(named) == 1:
        return named[0]
    raise FanloadError(f"unknown corner {given!r}; fanload.toml names "
                       + ", ".join(f"{name} ({table[name].get('models')})" for name in sorted(table)))


def cells() -> list[str]:
    return list(settings()["cells"])


def compare_cells() -> list[str]:
    return list(settings().get("compare", {}).get("cells", []))


def full_name(cell: str) -> str:
    """A short name with the library's prefix; a name that has a prefix, of any library, as given."""
    return cell if "__" in cell else f"{LIBRARY}__{cell}"


def short_name(cell: str) -> str:
    return cell.removeprefix(LIBRARY + "__")


# ------------------------------------------------------------------------
# Files of the kit
# ------------------------------------------------------------------------

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FanloadError("PDK_ROOT is not set")
    return Path(root)


def _existing(path: Path) -> Path:
    if not path.is_file():
        raise FanloadError(f"kit file not found: {path}")
    return path


def reference() -> Path:
    return pdk_root() / "sky130A" / "libs.ref" / LIBRARY


def spice_netlist() -> Path:
    return _existing(reference() / "spice" / f"{LIBRARY}.spice")


def liberty(corner_name: str) -> Path:
    return _existing(reference() / "lib" / f"{LIBRARY}__{corner_name}.lib")


def lef() -> Path:
    return _existing(reference() / "lef" / f"{LIBRARY}.lef")


def models(library: str = "combined") -> Path:
    return _existing(pdk_root() / "sky130A" / "libs.tech" / library / "sky130.lib.spice")


@functools.cache
def revision() -> str:
    path = _existing(pdk_root() / "sky130A" / ".config" / "nodeinfo.json")
    info = json.loads(path.read_text())
    stdcells = info.get("stdcells", {}).get(LIBRARY, "unknown")
    open_pdks = info.get("commit", {}).get("open_pdks", "unknown")
    return f"{LIBRARY} {stdcells}, open_pdks {open_pdks}"


@functools.cache
def ngspice_version() -> str:
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise FanloadError("ngspice not found on PATH") from None
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *").strip()
    raise FanloadError(f"ngspice -v printed no version: {done.stdout[:200]!r}")
