# ------------------------------------------------------------------------
# deck.py  Rendering of SPICE deck templates
# ------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path
from string import Template

from . import kit, models
from .model import Cell, FanloadError

DECKS = Path(__file__).resolve().parent / "decks"


def template(name: str) -> Template:
    path = DECKS / name
    if not path.is_file():
        raise FanloadError(f"deck template not found: {path}")
    return Template(path.read_text())


def header(corner: kit.Corner, cell: Cell | None) -> str:
    library = kit.models(corner.library)
    if cell is not None:
        unknown = sorted({device.model.lower() for device in cell.devices} - {name.lower() for name in models.DEVICES})
        if unknown:
            raise FanloadError(f"{cell.name}: {', '.join(unknown)} not in the model subset "
                               f"({', '.join(models.DEVICES)})")
    path, key = models.subset(library, corner.models)
    lines = [
        f"* ngspice  {kit.ngspice_version()}",
        f"* kit      {kit.revision()}",
        f"* corner   {corner.name}",
        f"* models   {library} section {corner.models}, subset sha256 {key}",
        f'.include "{path}"',
        f".temp {corner.temp:g}",
    ]
    if cell is not None:
        lines += [f"* cell from {Path(cell.path).name or 'netlist'}", cell.text.rstrip()]
    return "\n".join(lines)


def render(name: str, corner: kit.Corner, cell: Cell | None = None, fields: dict | None = None) -> str:
    values = {key: str(value) for key, value in (fields or {}).items()}
    values["header"] = header(corner, cell)
    try:
        text = template(name).substitute(values)
    except KeyError as error:
        raise FanloadError(f"deck template {name} needs the field {error.args[0]}") from None
    except ValueError as error:
        raise FanloadError(f"deck template {name} is malformed: {error}") from None
    if "set num_threads=1" not in text:
        raise FanloadError(f"deck template {name} does not set num_threads=1")
    return text if text.endswith("\n") else text + "\n"
