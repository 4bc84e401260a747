# ------------------------------------------------------------------------
# test_compare.py  Discovered views against Liberty cell groups
# ------------------------------------------------------------------------

import pytest

from fanload import compare, kit, liberty, netlist
from fanload.discover import discover
from fanload.model import FanloadError
from switch_inputs import CASES, EQUAL_ION, VOLTAGES, kit_view

KIT_LIB = CASES / "compare_kit.lib"


def nand2():
    return discover(netlist.read_cell("nand2", CASES / "nand2.spice"), VOLTAGES, EQUAL_ION)


def findings(view, group=None):
    items = compare.compare(view, group) if group is not None else compare.compare_cell(view, "tt_025C_1v80")
    return [(item.what, item.found, item.kit) for item in items if not item.same]


def case(cell):
    return liberty.cell_group(KIT_LIB, cell)


# ------------------------------------------------------------------------
# Kit cells at tt
# ------------------------------------------------------------------------

KAPWR_FINDINGS = [("pg_pin KAPWR related_bias_pin", "VPB", "absent")]


@pytest.mark.parametrize("name, expected", [
    ("lpflow_inputiso1p_1",    []),
    ("lpflow_inputiso0n_1",    []),
    ("lpflow_isobufsrc_4",     []),
    ("lpflow_clkbufkapwr_2",   KAPWR_FINDINGS),
    ("lpflow_clkinvkapwr_8",   KAPWR_FINDINGS),
    ("lpflow_inputisolatch_1", []),
    ("lpflow_clkinvkapwr_1",   KAPWR_FINDINGS),
    ("einvp_1",                []),
    ("ebufn_1",                []),
])
def test_kit_cells(name, expected):
    assert findings(kit_view(name)) == expected


def test_latch_items_are_compared():
    items = {item.what: item for item in compare.compare_cell(kit_view("lpflow_inputisolatch_1"), "tt_025C_1v80")}
    for what in ("latch group", "latch enable", "latch data_in", "pin Q function", "pin SLEEP_B clock",
                 "pin Q clamp with SLEEP_B=0", "arc SLEEP_B->D setup_falling", "arc SLEEP_B->D hold_falling",
                 "arc SLEEP_B->SLEEP_B min_pulse_width pulse", "arc SLEEP_B->Q rising_edge non_unate"):
        assert items[what].same, what


# ------------------------------------------------------------------------
# Differences planted in a copy of the view
# ------------------------------------------------------------------------

def test_dropped_arc_is_a_finding():
    view = kit_view("lpflow_inputiso1p_1")
    view.arcs = [arc for arc in view.arcs if arc.related_pin != "SLEEP"]
    assert findings(view) == [("arc SLEEP->X combinational positive_unate", "absent", "present")]


def test_flipped_sense_is_two_findings():
    view = kit_view("lpflow_isobufsrc_4")
    arc = next(arc for arc in view.arcs if arc.related_pin == "SLEEP")
    arc.timing_sense = "positive_unate"
    assert findings(view) == [("arc SLEEP->X combinational positive_unate", "present", "absent"),
                              ("arc SLEEP->X combinational negative_unate", "absent", "present")]


def test_narrower_when_is_a_finding():
    view = nand2()
    view.arcs[1].vectors = []
    view.arcs[1].when = "0"
    assert findings(view, case("nand2_same")) == [
        ("arc B->Y combinational negative_unate when", "0", "A (only discovered: none; only kit: A=1)")]


@pytest.mark.parametrize("change, what", [
    (lambda view: view.functions.update(X="(A)"),                      "pin X function"),
    (lambda view: setattr(view.pins["X"], "three_state", "(SLEEP)"),    "pin X three_state"),
    (lambda view: setattr(view.pins["X"], "power_down_function", "(!VPWR)"), "pin X power_down_function"),
    (lambda view: setattr(view.pins["SLEEP"], "clamp", 0),              "pin X clamp with SLEEP=1"),
    (lambda view: setattr(view.pins["SLEEP"], "isolation", ""),         "pin SLEEP isolation role"),
    (lambda view: setattr(view.pins["A"], "related_power", "KAPWR"),    "pin A related_power_pin"),
    (lambda view: setattr(view.pg_pins["VPWR"], "pg_type", "backup_power"), "pg_pin VPWR pg_type"),
    (lambda view: setattr(view, "is_isolation", False),                 "is_isolation_cell"),
    (lambda view: setattr(view, "always_on", True),                     "always_on"),
])
def test_planted_difference_is_a_finding(change, what):
    view = kit_view("lpflow_inputiso1p_1")
    change(view)
    assert [found[0] for found in findings(view)] == [what]


@pytest.mark.parametrize("field, value, what", [
    ("enable",  "!SLEEP_B", "latch enable"),
    ("data_in", "!D",       "latch data_in"),
])
def test_planted_latch_difference_is_a_finding(field, value, what):
    view = kit_view("lpflow_inputisolatch_1")
    setattr(view.latch, field, value)
    assert what in [found[0] for found in findings(view)]


def test_latch_output_polarity_is_a_finding():
    view = kit_view("lpflow_inputisolatch_1")
    view.functions["Q"] = "IQ_N"
    assert findings(view) == [("pin Q function", "IQ_N", "IQ")]


def test_missing_latch_is_a_finding():
    view = kit_view("lpflow_inputisolatch_1")
    view.latch = None
    view.functions["Q"] = "(D)"
    found = findings(view)
    assert ("latch group", "absent", "IQ, IQ_N") in found
    assert any(what == "pin Q function" and "names IQ" in kit_text for what, _, kit_text in found)


def test_three_state_difference_is_a_finding():
    view = kit_view("einvp_1")
    view.pins["Z"].three_state = "(TE)"
    assert findings(view) == [("pin Z three_state", "(TE)", "(TE')")]


# ------------------------------------------------------------------------
# Case groups
# ------------------------------------------------------------------------

def test_case_that_agrees():
    assert findings(nand2(), case("nand2_same")) == []


def test_omitted_when_joins_a_conditioned_group():
    assert findings(nand2(), case("nand2_split")) == []


def test_case_that_differs():
    found = findings(nand2(), case("nand2_differs"))
    assert [what for what, _, _ in found] == [
        "is_isolation_cell", "pg_pin VGND related_bias_pin", "pg_pin VPWR pg_type", "pin A isolation role",
        "pin B direction", "pin Y function",
        "arc A->Y combinational negative_unate", "arc B->Y combinational negative_unate when",
        "arc A->Y combinational positive_unate"]
    when = next(kit_text for what, _, kit_text in found if what.endswith("when"))
    assert when == "A | !A (only discovered: none; only kit: A=0)"


def test_when_naming_an_unknown_pin_is_a_finding():
    assert findings(nand2(), case("nand2_when_unknown")) == [
        ("arc A->Y combinational negative_unate when", "(B)", "B&C names C, outside B")]


@pytest.mark.parametrize("cell, text", [
    ("garbled_function", "cannot read Liberty expression '\\(A&'"),
    ("garbled_timing",   "related_pin not found in timing group of pin Y"),
    ("garbled_twice",    "direction given more than once in pin A"),
    ("garbled_flag",     "is_isolation_cell of cell nand2 of the kit's Liberty is 'maybe'"),
    ("garbled_latch",    "latch group that is not one pair of state names"),
])
def test_garbled_group_fails(cell, text):
    with pytest.raises(FanloadError, match=text):
        compare.compare(nand2(), case(cell))


def test_missing_cell_fails():
    with pytest.raises(FanloadError, match="cell nokit_nand2 not found"):
        case("nokit_nand2")


# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

def test_rst_lists_every_finding_once():
    view = kit_view("lpflow_clkinvkapwr_1")
    results = [(view.cell, compare.compare_cell(view, "tt_025C_1v80")),
               ("nand2", compare.compare(nand2(), case("nand2_same")))]
    text = compare.rst(results, "tt_025C_1v80", "fanload compare --rst out.rst")
    assert text.startswith(".. Generated by fanload compare --rst out.rst; do not edit.")
    assert text.count("- ``sky130_fd_sc_hd__lpflow_clkinvkapwr_1: pg_pin KAPWR related_bias_pin") == 1
    assert f"   * - {view.cell}\n     - yes\n     - 25\n     - 1" in text
    assert "   * - nand2\n     - no\n     - " in text and kit.revision() in text
