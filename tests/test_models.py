# ------------------------------------------------------------------------
# test_models.py  Model subset of a kit library section
# ------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from fanload import deck, kit, models, switch
from fanload.model import Cell, Device, FanloadError

CASES   = Path(__file__).parent / "cases" / "models"
LIBRARY = CASES / "sky130.lib.spice"
NFET    = ("sky130_fd_pr__nfet_01v8",)


def subcircuits(text: str) -> set[str]:
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))


def model_cards(text: str) -> set[str]:
    return set(re.findall(r"(?im)^\s*\.model\s+(\S+)", text))


# ------------------------------------------------------------------------
# Small library
# ------------------------------------------------------------------------

def test_subset_keeps_needed_device_with_every_bin():
    text = models.subset_text(LIBRARY, "tt", NFET)
    assert subcircuits(text) == {"sky130_fd_pr__nfet_01v8"}
    assert {"sky130_fd_pr__nfet_01v8__model.0", "sky130_fd_pr__nfet_01v8__model.1"} <= model_cards(text)
    assert "+ lmin=0.18 lmax=1.0 vth0={0.49+sw_vth0_nfet}" in text


def test_subset_drops_other_devices_and_their_cards():
    text = models.subset_text(LIBRARY, "tt", NFET)
    assert "sky130_fd_pr__nfet_g5v0d10v5" not in text
    assert "unused_junction" not in text
    assert "+ is=2e-15" not in text


def test_subset_keeps_top_level_card_a_device_uses():
    text = models.subset_text(LIBRARY, "tt", NFET)
    assert "shared_junction d" in text
    assert "+ is=1e-15" in text


def test_subset_keeps_parameters_and_options():
    text = models.subset_text(LIBRARY, "tt", NFET)
    for line in (".param mc_mm_switch=0", ".option scale=1.0u", "+ sw_vth0_nfet = 0.0", ".param corner_factor=1"):
        assert line in text
    assert ".include" not in text


def test_subset_follows_relative_include_and_used_subcircuit():
    text = models.subset_text(LIBRARY, "tt", ("sky130_fd_pr__special_nfet_01v8",))
    assert subcircuits(text) == {"sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__nfet_01v8"}


def test_subset_keeps_kit_order_of_definitions():
    text = models.subset_text(LIBRARY, "tt", ("sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__nfet_01v8"))
    assert text.index(".subckt sky130_fd_pr__nfet_01v8") < text.index(".subckt sky130_fd_pr__special_nfet_01v8")


def test_missing_device_fails_naming_it_and_the_library():
    with pytest.raises(FanloadError, match=r"sky130_fd_pr__nokit_fet not defined in .*sky130\.lib\.spice"):
        models.subset_text(LIBRARY, "tt", NFET + ("sky130_fd_pr__nokit_fet",))


def test_missing_include_fails_naming_the_path():
    named = r"model file not found: .*parts/absent\.spice \(included from .*sky130\.lib\.spice:14\)"
    with pytest.raises(FanloadError, match=named):
        models.subset_text(LIBRARY, "broken", NFET)


def test_missing_section_fails_naming_the_library():
    with pytest.raises(FanloadError, match=r"section nokit not found in .*sky130\.lib\.spice"):
        models.subset_text(LIBRARY, "nokit", NFET)


def test_missing_library_fails_naming_the_path(tmp_path):
    with pytest.raises(FanloadError, match="model file not found: .*nokit"):
        models.subset_text(tmp_path / "nokit" / "sky130.lib.spice", "tt", NFET)


# The included part sits after two lines of the section, so a line number
# counted in the flattened section would differ from the part's own.
@pytest.mark.parametrize("part, message", [
    ("* open subcircuit\n\n.subckt sky130_fd_pr__nfet_01v8 d g s b\nm1 d g s b n\n",
     r"part\.spice:3: subcircuit sky130_fd_pr__nfet_01v8 has no \.ends"),
    ("* stray end\n.model shared_junction d\n+ is=1e-15\n.ends sky130_fd_pr__nfet_01v8\n",
     r"part\.spice:4: \.ends without \.subckt: \.ends sky130_fd_pr__nfet_01v8"),
    ("* nameless subcircuit\n.subckt\n.ends\n",
     r"part\.spice:2: \.subckt without a name"),
])
def test_library_that_cannot_be_split_names_file_and_line(tmp_path, part, message):
    (tmp_path / "sky130.lib.spice").write_text(".lib tt\n.param corner_factor=1\n.param mc_mm_switch=0\n"
                                               ".include part.spice\n.endl tt\n")
    (tmp_path / "part.spice").write_text(part)
    with pytest.raises(FanloadError, match=message):
        models.subset_text(tmp_path / "sky130.lib.spice", "tt", NFET)


def test_section_without_endl_names_file_and_line(tmp_path):
    (tmp_path / "sky130.lib.spice").write_text("* open section\n.lib tt\n.param corner_factor=1\n")
    with pytest.raises(FanloadError, match=r"sky130\.lib\.spice:2: section tt has no \.endl"):
        models.subset_text(tmp_path / "sky130.lib.spice", "tt", NFET)


def test_scan_that_does_not_move_fails(monkeypatch):
    lines = [models.Line(".param corner_factor=1", Path("part.spice"), 7)]
    passes = []

    # a step that stays put; the pass count stops the test should the check be gone
    def still(lines, position):
        passes.append(position)
        if len(passes) > 3:
            raise AssertionError("the scan passed the same line again")
        return None, position

    monkeypatch.setattr(models, "_definition", still)
    with pytest.raises(FanloadError, match=r"part\.spice:7: the scan of model library .* does not move past"):
        models.blocks(lines, Path("sky130.lib.spice"))
    assert passes == [0]


def test_model_card_step_moves_past_its_continuations():
    texts = [".model shared_junction d", "+ is=1e-15", "* note", "", ".param corner_factor=1"]
    lines = [models.Line(text, Path("part.spice"), number) for number, text in enumerate(texts, start=1)]
    block, after = models._definition(lines, 0)
    assert (block.name, block.lines, after) == ("shared_junction", texts[:2], 2)
    assert models._definition(lines, 4) == (None, 5)


# ------------------------------------------------------------------------
# Subset file
# ------------------------------------------------------------------------

def test_subset_file_written_once_under_its_digest(tmp_path):
    path, key = models.subset(LIBRARY, "tt", NFET, tmp_path)
    again, same = models.subset(LIBRARY, "tt", NFET, tmp_path)
    assert (again, same) == (path, key)
    assert models.digest(path.read_text()) == key
    assert key[:16] in path.name
    assert [item.name for item in tmp_path.iterdir()] == [path.name]


def test_subset_file_with_other_text_is_written_again(tmp_path):
    text, key = models._subset(LIBRARY.resolve(), "tt", NFET)
    path = tmp_path / f"models_tt_{key[:16]}.spice"
    path.write_text(text.replace("vth0={0.5", "vth0={0.6"))
    found, _ = models.subset(LIBRARY, "tt", NFET, tmp_path)
    assert found == path
    assert path.read_text() == text


def test_other_devices_give_another_file(tmp_path):
    first, _ = models.subset(LIBRARY, "tt", NFET, tmp_path)
    second, _ = models.subset(LIBRARY, "tt", ("sky130_fd_pr__special_nfet_01v8",), tmp_path)
    assert first != second


# ------------------------------------------------------------------------
# Kit libraries
# ------------------------------------------------------------------------

def test_device_list_covers_the_lpflow_models():
    assert set(switch.LPFLOW_MODELS) <= set(models.DEVICES)


@pytest.mark.parametrize("library", ["combined", "ngspice"])
def test_kit_subset_holds_the_devices_and_not_the_others(library):
    text = models.subset_text(kit.models(library), "tt")
    assert subcircuits(text) == set(models.DEVICES)
    assert not [card for card in model_cards(text) if card.startswith("sky130_fd_pr__nfet_g5v0d10v5")]

    # each device's own definition, every bin in it, exactly as in the kit
    path = kit.models(library)
    full = models.blocks(models.flatten(models.section_lines(path, "tt"), path), path)
    kept = [block for block in full if block.name in models.DEVICES]
    assert len(kept) >= len(models.DEVICES)
    for block in kept:
        assert "\n".join(block.lines) in text

    # its parameters stay, only its definition goes
    assert "sky130_fd_pr__nfet_g5v0d10v5__ajunction_mult" in text


def test_header_names_the_subset_and_its_digest(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(models.ngspice, "BUILD", tmp_path)
    corner = kit.corner("tt_025C_1v80")
    text = deck.header(corner, None)
    path = next((tmp_path / "models").iterdir())
    assert f'.include "{path}"' in text.splitlines()
    assert f"subset sha256 {models.digest(path.read_text())}" in text
    assert ".lib " not in text


def test_header_refuses_a_cell_device_outside_the_subset(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(models.ngspice, "BUILD", tmp_path)
    device = Device("X1", "nfet", "sky130_fd_pr__nfet_g5v0d10v5", "Y", "A", "VGND", "VNB", 0.42, 0.5)
    cell = Cell("nokit_cell", ["A", "VGND", "VNB", "Y"], [device], ".subckt nokit_cell A VGND VNB Y\n.ends\n")
    with pytest.raises(FanloadError, match="sky130_fd_pr__nfet_g5v0d10v5 not in the model subset"):
        deck.header(kit.corner("tt_025C_1v80"), cell)
