# ------------------------------------------------------------------------
# test_sdf.py  SDF writer and the SDF session's annotation check
# ------------------------------------------------------------------------

import re
from dataclasses import replace
from pathlib import Path

import pytest

from fanload import sta
from fanload.model import FanloadError

CASES   = Path(__file__).parent / "cases"
LIBRARY = Path("build/lib/tt_025C_1v80.lib")
BUF2    = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
INV1    = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
MATCH   = 1e-4                                  # ns, a read-back against its written value

# Every edge differs from every other by more than MATCH, so a swap of rise and fall shows. The inverter's
# rise is negative and the wire's fall would print as 4e-05, a form OpenSTA's SDF reader refuses.
BUFFER   = sta.IoPath("u1", BUF2, "A", "X", 0.118276431, 0.134519872)
INVERTER = sta.IoPath("u2", INV1, "A", "Y", -0.007312, 0.046105)
WIRE     = sta.Interconnect("u1/X", "u2/A", 0.0125, 0.00004)
PORT     = sta.Interconnect("u2/Y", "out", 0.0031, 0.0087)

CONSTRAINTS = "set_input_transition 0.05 [get_ports in]\nset_load 0.005 [get_ports out]"
READ_BACK   = "\n".join(f'puts "fanload point {k}"\nreport_checks -{edge}_from [get_ports in] -to [get_ports out] '
                        f"-unconstrained -fields {{slew input_pins}} -digits 6"
                        for k, edge in enumerate(("rise", "fall")))


def recorded_lines() -> list[str]:
    return [line for line in (CASES / "sdf_session.txt").read_text().splitlines() if not line.startswith("#")]


def edited(lines: list[str], old: str, *new: str) -> list[str]:
    """The lines with the first line equal to old replaced by the new ones."""
    k = lines.index(old)
    return lines[:k] + list(new) + lines[k + 1:]


def chain(folder: Path, iopaths=(BUFFER, INVERTER), interconnects=(), sdf: str | None = None) -> str:
    """The chain's Verilog and SDF in folder, and its session script."""
    instances = [sta.Instance("u1", BUF2, (("A", "in"), ("X", "n1"))),
                 sta.Instance("u2", INV1, (("A", "n1"), ("Y", "out")))]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(sta.verilog("chain", ["in"], ["out"], instances, ["n1"]))
    (folder / "chain.sdf").write_text(sdf or sta.sdf("chain", list(iopaths), list(interconnects)))
    return sta.render("path_sdf.tcl", {"liberty": LIBRARY.resolve(), "verilog": folder.resolve() / "chain.v",
                                       "design": "chain", "sdf": folder.resolve() / "chain.sdf",
                                       "constraints": CONSTRAINTS, "paths": READ_BACK})


# ------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------

def test_sdf_text_of_the_chain():
    text = sta.sdf("chain", [BUFFER, INVERTER], [WIRE, PORT])
    assert text.startswith('(DELAYFILE\n  (SDFVERSION "3.0")\n  (DESIGN "chain")\n  (VENDOR "fanload")\n'
                           '  (PROGRAM "fanload")\n  (VERSION "1")\n  (DIVIDER /)\n  (TIMESCALE 1ns)\n')
    assert (f'  (CELL\n    (CELLTYPE "{BUF2}")\n    (INSTANCE u1)\n    (DELAY\n      (ABSOLUTE\n'
            "        (IOPATH A X (0.118276431) (0.134519872))\n      )\n    )\n  )\n") in text
    assert ('  (CELL\n    (CELLTYPE "chain")\n    (INSTANCE)\n    (DELAY\n      (ABSOLUTE\n'
            "        (INTERCONNECT u1/X u2/A (0.0125) (0.00004))\n"
            "        (INTERCONNECT u2/Y out (0.0031) (0.0087))\n      )\n    )\n  )\n)\n") in text


def test_sdf_arcs_of_one_instance_share_its_cell():
    select = sta.IoPath("u1", "nokit", "B", "X", 1 / 3, 2e-12)
    text = sta.sdf("top", [sta.IoPath("u1", "nokit", "A", "X", -1.5e3, 0.0), select], [])
    assert text.count("(CELL\n") == 1 and "(INSTANCE)" not in text
    assert "(IOPATH A X (-1500) (0))\n        (IOPATH B X (0.333333333) (0.000000000002))\n" in text


@pytest.mark.parametrize("iopaths, interconnects, message", [
    ([replace(BUFFER, rise=float("nan"))], [], "IOPATH u1 A X: rise delay nan is not a finite"),
    ([], [sta.Interconnect("u1/X", "out", 0.1, float("inf"))], "INTERCONNECT u1/X out: fall delay inf"),
    ([sta.IoPath("u1", BUF2, "A", "X[0]", 0.1, 0.1)], [], "'X[0]' is not a plain name"),
    ([], [sta.Interconnect("u1:X", "out", 0.1, 0.1)], "'u1:X' is not a plain name or INSTANCE/PIN"),
    ([BUFFER, sta.IoPath("u1", BUF2, "A", "X", 0.2, 0.2)], [], "IOPATH u1 A X is given twice"),
    ([], [WIRE, WIRE], "INTERCONNECT u1/X u2/A is given twice"),
    ([BUFFER, sta.IoPath("u1", INV1, "A", "Y", 0.1, 0.1)], [], f"u1 is given as {BUF2} and {INV1}"),
])
def test_sdf_refuses(iopaths, interconnects, message):
    with pytest.raises(FanloadError, match=re.escape(message)):
        sta.sdf("chain", iopaths, interconnects)


# ------------------------------------------------------------------------
# Annotation check
# ------------------------------------------------------------------------

ROW = "cell arcs                             2           2           0"


def test_recorded_session_counts_both_cell_arcs():
    assert sta.annotation_check(sta.parse(recorded_lines(), "recorded"), "recorded", 2) == 2


@pytest.mark.parametrize("cell_arcs", [1, 3])
def test_cell_arc_count_one_short_and_one_over_fails(cell_arcs):
    session = sta.parse(recorded_lines(), "recorded")
    with pytest.raises(FanloadError, match=f"counts 2 cell arcs, the design has {cell_arcs} \\(log recorded\\)"):
        sta.annotation_check(session, "recorded", cell_arcs)


def test_unannotated_cell_arc_fails_naming_it():
    lines = edited(recorded_lines(), ROW, ROW.replace("2           0", "1           1"))
    lines = edited(lines, "Unannotated Arcs", "Unannotated Arcs", " delay              u2/A -> u2/Y ")
    with pytest.raises(FanloadError, match=re.escape("1 of the 2 cell arcs of the path annotated by the SDF, and 1 "
                                                     "not annotated (u2/A -> u2/Y)")):
        sta.annotation_check(sta.parse(lines, "recorded"), "recorded", 2)


def tied_lines(arc: str = "u1/SLEEP -> u1/X") -> list[str]:
    """The recorded session with a third cell arc, from a tied pin, left without an SDF delay."""
    lines = edited(recorded_lines(), ROW, ROW.replace("2           2           0", "3           2           1"))
    return edited(lines, "Unannotated Arcs", "Unannotated Arcs", f" delay              {arc} ")


def test_arc_of_a_tied_pin_may_stay_unannotated():
    assert sta.annotation_check(sta.parse(tied_lines(), "recorded"), "recorded", 2, ["u1/SLEEP -> u1/X"]) == 2


@pytest.mark.parametrize("tied, message", [
    ([], "counts 3 cell arcs, the design has 2"),
    (["u1/SLEEP -> u1/X", "u2/SLEEP -> u2/Y"], "counts 3 cell arcs, the design has 4"),
    (["u2/SLEEP -> u2/Y"], "and 1 not annotated \\(u1/SLEEP -> u1/X\\)"),
])
def test_unannotated_arc_other_than_the_tied_ones_fails(tied, message):
    with pytest.raises(FanloadError, match=message):
        sta.annotation_check(sta.parse(tied_lines(), "recorded"), "recorded", 2, tied)


def test_path_arc_listed_in_place_of_a_tied_one_fails():
    with pytest.raises(FanloadError, match="u2/A -> u2/Y"):
        sta.annotation_check(sta.parse(tied_lines("u2/A -> u2/Y"), "recorded"), "recorded", 2, ["u1/SLEEP -> u1/X"])


def test_missing_cell_arc_row_fails():
    session = sta.parse(edited(recorded_lines(), ROW), "recorded")
    with pytest.raises(FanloadError, match="no count of annotated cell arcs \\(log recorded\\)"):
        sta.annotation_check(session, "recorded", 2)


@pytest.mark.parametrize("old, new, message", [
    (ROW, (ROW + "    nokit",), "unparsed line"),
    (ROW, (ROW, ROW), "second count of cell arcs"),
    ("Unannotated Arcs", (" delay              u2/A -> u2/Y",), "arc outside the list of unannotated arcs"),
])
def test_garbled_annotation_table_fails(old, new, message):
    with pytest.raises(FanloadError, match=message):
        sta.parse(edited(recorded_lines(), old, *new), "recorded")


def test_count_before_its_table_fails():
    with pytest.raises(FanloadError, match="line 1 of recorded: annotation count outside its table"):
        sta.parse([ROW] + recorded_lines(), "recorded")


# ------------------------------------------------------------------------
# Sessions in OpenSTA
# ------------------------------------------------------------------------

@pytest.mark.tools
def test_chain_sdf_annotates_both_cell_arcs(tmp_path):
    lines, log = sta.run_session(chain(tmp_path), tmp_path, "chain")
    assert sta.annotation_check(sta.parse(lines, log), log, 2) == 2


@pytest.mark.tools
def test_sdf_without_one_iopath_fails_the_check(tmp_path):
    lines, log = sta.run_session(chain(tmp_path, iopaths=(BUFFER,)), tmp_path, "chain")
    with pytest.raises(FanloadError, match=f"1 of the 2 cell arcs .*1 not annotated .*u2/A -> u2/Y.*{re.escape(str(log))}"):
        sta.annotation_check(sta.parse(lines, log), log, 2)


@pytest.mark.tools
def test_garbled_sdf_fails_the_session(tmp_path):
    script = chain(tmp_path, sdf=(CASES / "garbled.sdf").read_text())
    with pytest.raises(FanloadError, match=f"syntax error.*log {re.escape(str(tmp_path))}"):
        sta.run_session(script, tmp_path, "chain")


@pytest.mark.tools
def test_read_back_of_every_edge(tmp_path):
    lines, log = sta.run_session(chain(tmp_path, interconnects=(WIRE, PORT)), tmp_path, "chain")
    session = sta.parse(lines, log)
    assert sta.annotation_check(session, log, 2) == 2

    # output edge of each step: u1 buffers, u2 inverts
    written = {
        0: {"u1/X": ("rise", BUFFER.rise), "u2/A": ("rise", WIRE.rise), "u2/Y": ("fall", INVERTER.fall),
            "out": ("fall", PORT.fall)},
        1: {"u1/X": ("fall", BUFFER.fall), "u2/A": ("fall", WIRE.fall), "u2/Y": ("rise", INVERTER.rise),
            "out": ("rise", PORT.rise)},
    }
    assert sorted(session.blocks) == [0, 1]
    for k, expected in written.items():
        steps = {step.name: step for step in session.blocks[k].paths[0].steps}
        for name, (edge, value) in expected.items():
            assert steps[name].edge == edge
            assert steps[name].delay == pytest.approx(value, abs=MATCH), f"{name} {edge}"


@pytest.mark.tools
def test_recorded_session_has_the_shapes_of_a_fresh_one(tmp_path):
    fresh, _ = sta.run_session(chain(tmp_path, interconnects=(WIRE, PORT)), tmp_path, "chain")

    def shapes(lines):
        return [next(kind for kind, pattern in sta.PATTERNS.items() if pattern.match(line.rstrip()))
                for line in lines]

    assert shapes(fresh) == shapes(recorded_lines())
