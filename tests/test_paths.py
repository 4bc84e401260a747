# ------------------------------------------------------------------------
# test_paths.py  Timed chains, their decks, sessions and gate
# ------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from fanload import ceff, cli, kit, paths, sta
from fanload import characterize as ch
from fanload.model import FanloadError

CASES   = Path(__file__).parent / "cases"
CELLS   = CASES / "chain_cells.lib"
LIBRARY = Path("build/lib/tt_025C_1v80.lib")
CORNER  = "tt_025C_1v80"
INV1    = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"

ISO     = paths.StageSpec("hand_iso", "A", "X", (("SLEEP", 0),))
INV     = paths.StageSpec("hand_inv", "A", "Y")
HAND    = paths.Chain("hand", (ISO, INV, ISO), load=5.0, transition=0.06)
LUMPED  = paths.WireSet("lumped_2", lumped=2.0)


def settings_with(chain: dict) -> dict:
    """The project's settings with one more chain."""
    found = dict(kit.settings())
    found["paths"] = {**found["paths"], "chain": [*found["paths"]["chain"], chain]}
    return found


# ------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------

def test_chains_and_wire_sets_of_the_project():
    chains = paths.settings_chains()
    assert [chain.name for chain in chains] == ["isolation", "ring_open"]
    isolation, ring_open = chains
    assert [kit.short_name(spec.cell) for spec in isolation.stages] == [
        "lpflow_inputiso1p_1", "lpflow_clkbufkapwr_2", "lpflow_clkinvkapwr_8", "lpflow_inputiso0n_1",
        "lpflow_isobufsrc_4", "lpflow_clkinvkapwr_1"]
    assert isolation.stages[3].side == (("SLEEP_B", 1),) and isolation.load == 5.0
    assert len(ring_open.stages) == 5 and ring_open.next.cell == INV1
    wires = paths.settings_wires()
    assert [item.name for item in wires] == ["lumped_0", "lumped_10", "pi_2k", "shield"]
    assert wires[3].net(1) == ceff.STRONG_SHIELD and wires[3].net(2) == ceff.Pi(5, 2, 5)
    assert wires[1].net(3) == ceff.Pi(10, 0, 0) and wires[1].net(3).lumped
    assert [item.opensta_gated for item in wires] == [True, True, True, False]


STAGE = {"cell": "hand_inv", "arc": "A:Y"}


@pytest.mark.parametrize("chain, message", [
    ({"name": "bad", "stages": [STAGE]}, "either a fixed load"),
    ({"name": "bad", "stages": [STAGE], "load": 5, "next": STAGE}, "either a fixed load"),
    ({"name": "bad", "stages": [], "load": 5}, "at least one stage"),
    ({"name": "bad one", "stages": [STAGE], "load": 5}, "name of letters"),
    ({"name": "bad", "stages": [{"cell": "hand_inv", "arc": "AY"}], "load": 5}, "must be INPUT:OUTPUT"),
    ({"name": "bad", "stages": [{"cell": "hand_inv"}], "load": 5}, "needs cell and arc"),
    ({"name": "bad", "stages": [{**STAGE, "side": {"SLEEP": 2}}], "load": 5}, "not 0 or 1"),
    ({"name": "bad", "stages": [{**STAGE, "side": {"A": 0}}], "load": 5}, "also tied"),
    ({"name": "bad", "stages": [STAGE], "load": -1}, "at least 0"),
    ({"name": "bad", "stages": [STAGE], "load": "5f"}, "must be a number"),
    ({"name": "bad", "stages": [STAGE], "load": 5, "transition": 0}, "must be positive"),
    ({"name": "bad", "stages": [STAGE], "load": 5, "wires": 1}, "takes name"),
    ({"name": "isolation", "stages": [STAGE], "load": 5}, "names a chain twice"),
])
def test_garbled_chain_fails(chain, message):
    with pytest.raises(FanloadError, match=message):
        paths.settings_chains(settings_with(chain))


@pytest.mark.parametrize("entry, message", [
    ({"name": "w"}, "lumped"),
    ({"name": "w", "lumped": 1, "pi": [1, 1, 1]}, "not both"),
    ({"name": "w", "pi": [1, 1]}, r"\[C1 fF, R kohm, C2 fF\]"),
    ({"name": "w", "pi": [1, 0, 1]}, "needs a resistance"),
    ({"name": "w", "pi": [1, 1, -1]}, "at least 0"),
    ({"name": "w", "lumped": 1, "shield": 0}, "names a net"),
    ({"name": "w", "lumped": 1, "shield": True}, "names a net"),
    ({"lumped": 1}, "takes name"),
])
def test_garbled_wire_set_fails(entry, message):
    with pytest.raises(FanloadError, match=message):
        paths.settings_wires({"paths": {"wires": [entry]}})


def test_unknown_chain_or_wire_set_exits_2(capsys):
    assert cli.main(["paths", "nokit"]) == 2
    assert "no chain nokit" in capsys.readouterr().err
    assert cli.main(["paths", "--wires", "lumped_0,nokit"]) == 2


# ------------------------------------------------------------------------
# Stage tables and side inputs
# ------------------------------------------------------------------------

def test_stage_tables_of_the_hand_cells():
    iso = paths.read_stage(CELLS, ISO)
    assert iso.sense == "positive_unate" and iso.tied == ["SLEEP"]
    assert iso.cell_rise.values == [[0.030, 0.080], [0.050, 0.110]]
    assert paths.read_stage(CELLS, INV).sense == "negative_unate"
    assert paths.pin_capacitance(CELLS, "hand_inv", "A") == {"rise": 0.0025, "fall": 0.0035}


@pytest.mark.parametrize("spec, message", [
    (paths.StageSpec("hand_iso", "A", "X", (("SLEEP", 1),)), "with SLEEP at 1 the output X stays at 0, so pin A "
                                                             "cannot switch it"),
    (paths.StageSpec("hand_iso", "A", "X"), "side input SLEEP is not tied"),
    (paths.StageSpec("hand_inv", "A", "Y", (("B", 1),)), "B is no input pin"),
    (paths.StageSpec("hand_inv", "B", "Y"), "pin B is no input"),
    (paths.StageSpec("hand_inv", "A", "X"), "pin X is no output"),
    (paths.StageSpec("hand_inv_wrong_sense", "A", "Y"), "written positive_unate, but its function under the side "
                                                        "state is negative_unate"),
    (paths.StageSpec("hand_iso_two_whens", "A", "X", (("SLEEP", 0),)), "2 timing groups A->X hold"),
    (paths.StageSpec("nokit", "A", "Y"), "cell nokit not found"),
])
def test_stage_that_cannot_be_timed_fails(spec, message):
    with pytest.raises(FanloadError, match=re.escape(message)):
        paths.read_stage(CELLS, spec)


def test_side_input_that_cannot_sensitise_exits_2(monkeypatch, capsys):
    blocked = {"name": "blocked", "stages": [{"cell": "hand_iso", "arc": "A:X", "side": {"SLEEP": 1}}], "load": 5}
    settings = settings_with(blocked)
    monkeypatch.setattr(kit, "settings", lambda: settings)
    assert cli.main(["paths", "blocked", "--liberty", str(CELLS)]) == 2
    error = capsys.readouterr().err
    assert "hand_iso" in error and "pin A cannot switch it" in error and "SLEEP at 1" in error


@pytest.mark.parametrize("path", [CASES / "nokit.lib", CASES / "garbled_header.lib"])
def test_missing_or_garbled_library_fails(path):
    with pytest.raises(FanloadError):
        paths.chain_tables(HAND, path)


# ------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------

def test_path_delay_is_the_hand_sum_of_the_stages():
    # A rising input at 0.06 ns (half way along index_1) through hand_iso, hand_inv and hand_iso, 2 fF of
    # wire on every net and 5 fF after the last stage; bilinear in transition u and load v, each a share of
    # its interval.
    #   hand_iso rise into 2 + 2.5 fF (hand_inv's rise_capacitance): u 0.5, v 0.35
    #     cell_rise       0.040 + 0.35 * 0.055       = 0.05925
    #     rise_transition 0.030 + 0.35 * 0.045       = 0.04575
    #   hand_inv fall from 0.04575 ns into 2 + 3 fF (hand_iso's fall_capacitance): u 0.3575, v 0.4
    #     cell_fall       0.023005 + 0.4 * 0.03486   = 0.036949
    #     fall_transition 0.01572 + 0.4 * 0.0382175  = 0.031007
    #   hand_iso fall from 0.031007 ns into 2 + 5 fF: u 0.21007, v 0.6
    #     cell_fall       0.0292014 + 0.6 * 0.04605035 = 0.05683161
    tables = {"hand": paths.chain_tables(HAND, CELLS)}
    stages = paths.predict([paths.Case(HAND, LUMPED, "rise", 0.06)], tables)[0]
    assert [stage.out_edge for stage in stages] == ["rise", "fall", "fall"]
    assert [stage.delay for stage in stages] == pytest.approx([0.05925, 0.036949, 0.05683161], abs=1e-9)
    assert [stage.transition for stage in stages][:2] == pytest.approx([0.04575, 0.031007], abs=1e-9)
    assert paths.path_delay(stages) == pytest.approx(0.05925 + 0.036949 + 0.05683161, abs=1e-9)


def test_pi_wire_without_the_ceff_model_fails():
    tables = {"hand": paths.chain_tables(HAND, CELLS)}
    with pytest.raises(FanloadError, match="pi wire needs the Ceff model"):
        paths.predict([paths.Case(HAND, paths.WireSet("pi", pi=ceff.Pi(1, 1, 1)), "rise", 0.06)], tables)


def test_pi_request_carries_the_next_pin_on_its_far_end():
    tables = paths.chain_tables(HAND, CELLS)
    case = paths.Case(HAND, paths.WireSet("pi", pi=ceff.Pi(5, 2, 5)), "rise", 0.06)
    def values(pi):
        return pi.c1, pi.r, pi.c2

    assert values(paths.stage_pi(case, tables, 0, "rise")) == pytest.approx((5, 2, 7.5))
    assert values(paths.stage_pi(case, tables, 1, "fall")) == pytest.approx((5, 2, 8))
    assert values(paths.stage_pi(case, tables, 2, "fall")) == pytest.approx((5, 2, 10))
    lumped = paths.Case(HAND, LUMPED, "rise", 0.06)
    assert values(paths.stage_pi(lumped, tables, 0, "fall")) == pytest.approx((5.5, 0, 0))


# ------------------------------------------------------------------------
# Direct run
# ------------------------------------------------------------------------

def hand_case(wires=LUMPED) -> tuple[paths.Case, paths.ChainTables]:
    return paths.Case(HAND, wires, "rise", 0.06), paths.chain_tables(HAND, CELLS)


CONDS = ch.Conditions(1.8, 0.5, 0.5, 0.2, 0.8, 1.0)


def measured(wires=LUMPED, **changes) -> dict:
    results = {"d1": 50e-12, "sn1": 40e-12, "d2": 30e-12, "sn2": 20e-12, "d3": 60e-12, "sn3": 30e-12,
               "path": 140e-12, "vend": 0.0, "sin": 60e-12}
    for k in range(1, 4):
        if not wires.net(k).lumped:
            results[f"w{k}"], results[f"sf{k}"] = 10e-12, 50e-12
    results.update(changes)
    return results


def test_chain_measurements_read_in_ns():
    case, tables = hand_case()
    found = paths.read_chain(measured(), case, tables, CONDS, "hand")
    assert found.path == pytest.approx(0.140)
    assert [stage.delay for stage in found.stages] == pytest.approx([0.050, 0.030, 0.060])
    assert [stage.transition for stage in found.stages] == pytest.approx([0.040, 0.020, 0.030])


def test_pi_chain_measurements_take_the_far_end():
    wires = paths.WireSet("pi", pi=ceff.Pi(1, 1, 1))
    case, tables = hand_case(wires)
    found = paths.read_chain(measured(wires, path=170e-12), case, tables, CONDS, "hand")
    assert [stage.wire for stage in found.stages] == pytest.approx([0.010] * 3)
    assert [stage.transition for stage in found.stages] == pytest.approx([0.050] * 3)


@pytest.mark.parametrize("name, text", [("d2", "stage 2 (hand_inv A->Y) lacks its output's delay crossing (d2)"),
                                        ("sn3", "stage 3 (hand_iso A->X [SLEEP=0]) lacks its output's slew crossings"),
                                        ("path", "the path's end lacks its crossing")])
def test_missing_crossing_names_the_stage(name, text):
    case, tables = hand_case()
    results = measured(**{name: None})
    assert paths.read_chain(results, case, tables, CONDS, "hand") is None
    assert paths.missing_stage(results, case, tables).startswith(text)


@pytest.mark.parametrize("seconds, ok", [(60.5e-12, True), (59.5e-12, True), (60.7e-12, False), (59.3e-12, False),
                                         (100e-12, False)])
def test_input_ramp_off_its_transition_fails(seconds, ok):
    case, tables = hand_case()
    if ok:
        assert paths.read_chain(measured(sin=seconds), case, tables, CONDS, "hand") is not None
    else:
        with pytest.raises(FanloadError, match="the input ramp's transition is"):
            paths.read_chain(measured(sin=seconds), case, tables, CONDS, "hand")


def test_path_that_is_not_the_sum_of_its_stages_fails():
    case, tables = hand_case()
    with pytest.raises(FanloadError, match="not the sum of its stages"):
        paths.read_chain(measured(path=150e-12), case, tables, CONDS, "hand")


# ------------------------------------------------------------------------
# OpenSTA designs and reports
# ------------------------------------------------------------------------

TWO    = paths.Chain("two", (ISO, INV), load=5.0, transition=0.05)


def recorded_block(index: int) -> sta.Block:
    lines = [line for line in (CASES / "sdf_session.txt").read_text().splitlines() if not line.startswith("#")]
    return sta.parse(lines, "recorded").blocks[index]


def test_stage_delays_of_a_recorded_path():
    tables = paths.chain_tables(TWO, CELLS)
    stages, arrival = paths.sta_timing(recorded_block(0), TWO, tables, "rise", "OpenSTA SDF", "recorded")
    assert [(stage.delay, stage.wire) for stage in stages] == [(0.118276, 0.0125), (0.046105, 0.0087)]
    assert [stage.out_edge for stage in stages] == ["rise", "fall"] and arrival == 0.185581
    stages, arrival = paths.sta_timing(recorded_block(1), TWO, tables, "fall", "OpenSTA SDF", "recorded")
    assert [(stage.delay, stage.wire) for stage in stages] == [(0.13452, 0.00004), (-0.007312, 0.0031)]
    assert paths.path_delay(stages) == pytest.approx(arrival, abs=2e-6)


def test_recorded_path_on_the_other_edge_or_chain_fails():
    tables = paths.chain_tables(TWO, CELLS)
    with pytest.raises(FanloadError, match="has the edges"):
        paths.sta_timing(recorded_block(0), TWO, tables, "fall", "OpenSTA SDF", "recorded")
    three = paths.Chain("three", (ISO, INV, ISO), load=5.0)
    with pytest.raises(FanloadError, match="runs through in, u1/A, u1/X, u2/A, u2/Y, out"):
        paths.sta_timing(recorded_block(0), three, paths.chain_tables(three, CELLS), "rise", "OpenSTA SDF",
                         "recorded")
    with pytest.raises(FanloadError, match="printed nothing"):
        paths.sta_timing(None, TWO, tables, "rise", "OpenSTA SDF", "recorded")


def test_design_of_a_shielded_chain():
    wires = paths.WireSet("shield", pi=ceff.Pi(5, 2, 5), shield=2)
    made = paths.sta_design(HAND, wires, paths.chain_tables(HAND, CELLS), 0.06)
    assert "hand_iso u1 (.A(in), .SLEEP(1'b0), .X(n1));" in made.verilog
    assert "hand_iso u3 (.A(n2), .SLEEP(1'b0), .X(out));" in made.verilog
    assert "*D_NET n1 10\n*CONN\n*I u1:X O\n*I u2:A I\n*CAP\n1 u1:X 5\n2 n1:1 5\n*RES\n1 u1:X n1:1 2\n" in made.spef
    assert "*D_NET n2 62\n*CONN\n*I u2:Y O\n*I u3:A I\n*CAP\n1 u2:Y 2\n2 n2:1 60\n*RES\n1 u2:Y n2:1 5\n" in made.spef
    assert "set_load -rise 0.005 [get_ports out]\nset_load -fall 0.005 [get_ports out]" in made.constraints
    assert "-rise_from [get_ports in] -fall_to [get_ports out]" in made.paths
    assert "-fall_from [get_ports in] -rise_to [get_ports out]" in made.paths


def test_lumped_design_puts_the_wire_on_the_driver():
    made = paths.sta_design(HAND, LUMPED, paths.chain_tables(HAND, CELLS), 0.06)
    assert "*D_NET n1 2\n*CONN\n*I u1:X O\n*I u2:A I\n*CAP\n1 u1:X 2\n*RES\n1 u1:X n1:1 0\n" in made.spef


def figures(delays: list[tuple[float, float]], edges: list[str]) -> list[paths.StageFigures]:
    return [paths.StageFigures("rise", edge, delay, wire, 0.01) for (delay, wire), edge in zip(delays, edges)]


def test_sdf_takes_each_stage_edge_from_its_own_case():
    wires = paths.WireSet("pi", pi=ceff.Pi(1, 1, 1), shield=1)
    tables = paths.chain_tables(TWO, CELLS)
    made = paths.sta_design(TWO, wires, tables, 0.05)
    text = paths.sdf_text(made, TWO, wires, {"rise": figures([(0.1, 0.01), (0.2, 0.02)], ["rise", "fall"]),
                                             "fall": figures([(0.3, 0.03), (0.4, 0.04)], ["fall", "rise"])})
    assert "(IOPATH A X (0.1) (0.3))" in text and "(IOPATH A Y (0.4) (0.2))" in text
    assert "(INTERCONNECT u1/X u2/A (0.01) (0.03))" in text and "(INTERCONNECT u2/Y out (0.04) (0.02))" in text
    with pytest.raises(FanloadError, match="stage 1 has its rise edge twice"):
        paths.sdf_text(made, TWO, wires, {"rise": figures([(0.1, 0.01), (0.2, 0.02)], ["rise", "fall"]),
                                          "fall": figures([(0.3, 0.03), (0.4, 0.04)], ["rise", "rise"])})
    with pytest.raises(FanloadError, match="stage 1 lacks a predicted edge"):
        paths.sdf_text(made, TWO, wires, {"rise": figures([(0.1, 0.01), (0.2, 0.02)], ["rise", "fall"])})


def test_lumped_sdf_has_no_interconnect():
    tables = paths.chain_tables(TWO, CELLS)
    made = paths.sta_design(TWO, LUMPED, tables, 0.05)
    text = paths.sdf_text(made, TWO, LUMPED, {"rise": figures([(0.1, 0), (0.2, 0)], ["rise", "fall"]),
                                              "fall": figures([(0.3, 0), (0.4, 0)], ["fall", "rise"])})
    assert "INTERCONNECT" not in text


# ------------------------------------------------------------------------
# The gate
# ------------------------------------------------------------------------

def row(error: float, wires=LUMPED, chain=HAND, spef_error: float | None = None) -> paths.Row:
    """A row whose fanload and SDF paths lie error % from ngspice's 1 ns."""
    measured = paths.Measured([], 1.0)
    spef = error if spef_error is None else spef_error
    found = {"fanload": ([], 1 + error / 100), "OpenSTA SPEF": ([], 1 + spef / 100),
             "OpenSTA SDF": ([], 1 + error / 100)}
    return paths.Row(paths.Case(chain, wires, "rise", 0.06), measured, found, 3)


@pytest.mark.parametrize("error, passed", [(9.9, True), (10.1, False), (-9.9, True), (-10.1, False)])
def test_gate_at_its_limit(error, passed):
    assert row(error).passed is passed


def test_spef_session_is_not_gated_on_a_shielded_set():
    shield = paths.WireSet("shield", pi=ceff.Pi(5, 2, 5), shield=1)
    assert row(2.0, shield, spef_error=-20.0).passed
    assert not row(2.0, paths.WireSet("pi", pi=ceff.Pi(5, 2, 5)), spef_error=-20.0).passed
    assert paths.worst([row(2.0, shield, spef_error=-20.0)])[1] == "fanload"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_chains_in_both_orders(order):
    other = paths.Chain("other", (INV,), load=5.0)
    rows = [row(3.0), row(-6.0, chain=other)][::order]
    found, source = paths.worst(rows)
    assert found.case.chain.name == "other" and found.error(source) == pytest.approx(-6.0)


def test_worst_of_nothing_and_a_zero_reference_fail():
    with pytest.raises(FanloadError, match="no gated path figure"):
        paths.worst([])
    with pytest.raises(FanloadError, match="cannot be the reference"):
        paths.error_pct(0.1, 0.0)


def spef_row(wires, shift: float) -> paths.Row:
    """A row whose SPEF session differs from fanload by shift ns on the second stage's delay."""
    stages = figures([(0.1, 0.0), (0.2, 0.0), (0.3, 0.0)], ["rise", "fall", "fall"])
    moved = [stages[0], paths.StageFigures("rise", "fall", 0.2 + shift, 0.0, 0.01), stages[2]]
    found = {"fanload": (stages, 0.6), "OpenSTA SPEF": (moved, 0.6 + shift), "OpenSTA SDF": (stages, 0.6)}
    return paths.Row(paths.Case(HAND, wires, "rise", 0.06), paths.Measured([], 0.6), found, 3)


@pytest.mark.parametrize("shift", [1.9e-6, -1.9e-6])
def test_spef_session_on_lumped_wires_within_the_read_back_limit(shift):
    assert paths.lumped_agreement([spef_row(LUMPED, shift)]) == 1


@pytest.mark.parametrize("shift", [2.1e-6, -2.1e-6])
def test_spef_session_on_lumped_wires_just_past_the_limit_fails(shift):
    with pytest.raises(FanloadError, match="SPEF session gives stage 2 a fall cell delay of 0.(200002|199998) ns"):
        paths.lumped_agreement([spef_row(LUMPED, shift)])


def test_spef_session_with_a_pi_net_is_not_compared_with_the_tables():
    assert paths.lumped_agreement([spef_row(paths.WireSet("shield", lumped=0.0, shield=2), 0.05)]) == 0


def test_read_back_missing_a_wire_delay_fails():
    written = figures([(0.1, 0.01), (0.2, 0.02)], ["rise", "fall"])
    read = figures([(0.1, 0.01), (0.2, 0.0)], ["rise", "fall"])
    with pytest.raises(FanloadError, match="stage 2 a fall wire delay of 0.000000 ns, the SDF it read 0.020000 ns"):
        paths.agreement(read, written, "the SDF session", "the SDF it read", "hand")
    with pytest.raises(FanloadError, match="gives 1 stages against 2"):
        paths.agreement(read[:1], written, "the SDF session", "the SDF it read", "hand")


def test_misses_name_the_chain_and_source():
    texts = paths.misses([row(12.0), row(1.0)])
    assert len(texts) == 3 and texts[0].startswith("miss: chain hand, lumped_2, input rise: fanload 1120.0 ps")


# ------------------------------------------------------------------------
# ngspice and OpenSTA
# ------------------------------------------------------------------------

def project_chain(name: str) -> paths.Chain:
    return next(chain for chain in paths.settings_chains() if chain.name == name)


def project_wires(name: str) -> paths.WireSet:
    return next(item for item in paths.settings_wires() if item.name == name)


@pytest.mark.ngspice
@pytest.mark.parametrize("wires", [paths.WireSet("lumped_0", lumped=0.0), paths.WireSet("pi_2k", pi=ceff.Pi(5, 2, 5))])
def test_one_stage_chain_against_the_ceff_direct_run(wires):
    # the same cell, ramp and load run by the Ceff work's direct deck, a second simulation of the chain deck
    chain = paths.Chain("one", (paths.StageSpec(INV1, "A", "Y"),), load=5.0, transition=0.1)
    tables = {"one": paths.chain_tables(chain, LIBRARY)}
    case = paths.Case(chain, wires, "rise", 0.1)
    cells = paths.chain_cells([chain], CORNER)
    found, _ = paths.direct([case], tables, cells, [0.1])
    spec = ceff.specs_for(INV1, CORNER, [], arcs=[("A", "Y")], edges=("fall",))[0]
    pi = paths.stage_pi(case, tables["one"], 0, "fall")
    expected = (5, 0, 0) if wires.lumped is not None else (5, 2, 10)
    assert (pi.c1, pi.r, pi.c2) == pytest.approx(expected)
    direct = ceff.direct([(spec.target, spec.edge, [ceff.Load(0.1, pi)], 5e3)])[0][0]
    stage = found[0].stages[0]
    assert stage.delay == pytest.approx(direct.near_delay, abs=0.5e-3)
    assert stage.delay + stage.wire == pytest.approx(direct.far_delay, abs=0.5e-3)
    assert stage.transition == pytest.approx(direct.far_slew, abs=0.5e-3)
    assert found[0].path == pytest.approx(direct.far_delay, abs=0.5e-3)


@pytest.mark.ngspice
def test_side_state_that_discovery_does_not_list_fails():
    blocked = paths.Chain("blocked", (paths.StageSpec("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", "X",
                                                      (("SLEEP", 1),)),), load=5.0)
    with pytest.raises(FanloadError, match="lpflow_inputiso1p_1: discovery finds the arc A->X only under SLEEP=0; "
                                           "pin SLEEP is tied otherwise in the chain blocked"):
        paths.chain_cells([blocked], CORNER)


@pytest.mark.ngspice
def test_run_too_short_for_a_stage_fails_naming_it(monkeypatch):
    monkeypatch.setattr(ch, "RERUNS", 0)
    chain, wires = project_chain("isolation"), project_wires("shield")
    tables = {chain.name: paths.chain_tables(chain, LIBRARY)}
    cells = paths.chain_cells([chain], CORNER)
    case = paths.Case(chain, wires, "rise", 0.122474)
    # a prediction of 1 ps sizes the run to 0.5 ns, where the shielded first net is still rising
    with pytest.raises(FanloadError, match=r"chain isolation, shield, input rise, deck .*: stage \d \(lpflow_"):
        paths.direct([case], tables, cells, [0.001])


@pytest.mark.tools
def test_spef_session_on_lumped_wires_is_the_table_sum(tmp_path):
    # OpenSTA's own delay calculation on lumped wires reads the same tables at the same loads and slews
    chain, wires = project_chain("isolation"), project_wires("lumped_10")
    tables = paths.chain_tables(chain, LIBRARY)
    cases = [paths.Case(chain, wires, edge, 0.122474) for edge in paths.EDGES]
    predicted = paths.predict(cases, {chain.name: tables})
    sessions = paths.run_sessions(chain, wires, tables, 0.122474, dict(zip(paths.EDGES, predicted)), LIBRARY,
                                  tmp_path)
    assert sessions.annotated == len(chain.stages)
    for edge, stages in zip(paths.EDGES, predicted):
        spef, arrival = sessions.spef[edge]
        assert [item.delay for item in spef] == pytest.approx([item.delay for item in stages], abs=2e-6)
        assert arrival == pytest.approx(paths.path_delay(stages), abs=1e-5)
        assert sessions.sdf[edge][1] == pytest.approx(paths.path_delay(stages), abs=1e-5)


def scaled_spef(text: str, factor: float) -> str:
    """The SPEF with every capacitance of its *CAP sections multiplied by factor."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("*"):
            inside = line == "*CAP"
        elif inside and line.strip():
            number, node, value = line.split()
            line = f"{number} {node} {float(value) * factor:.9g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
@pytest.mark.tools
def test_spef_far_too_small_fails_session_one_and_leaves_session_two(tmp_path):
    # case S3 of the design review: the SDF session reads no SPEF, so only the SPEF session sees the fault
    chain, wires = project_chain("isolation"), project_wires("lumped_10")
    outcome = paths.evaluate([chain], [wires], CORNER, folder=tmp_path / "good")
    assert outcome.ok
    tables = outcome.tables[chain.name]
    made = paths.sta_design(chain, wires, tables, outcome.rows[0].case.transition)
    small = scaled_spef(made.spef, 1e-3)
    assert small != made.spef and "*CAP\n1 u1:X 0.01\n" in small
    predicted = {row.case.in_edge: row.figures["fanload"][0] for row in outcome.rows}
    sessions = paths.run_sessions(chain, wires, tables, outcome.rows[0].case.transition, predicted, LIBRARY,
                                  tmp_path / "small", spef_text=small)
    small_rows = []
    for row in outcome.rows:
        spef_error = paths.error_pct(sessions.spef[row.case.in_edge][1], row.ngspice.path)
        assert not paths.within(spef_error)
        assert sessions.sdf[row.case.in_edge][1] == row.path("OpenSTA SDF")
        assert paths.within(paths.error_pct(sessions.sdf[row.case.in_edge][1], row.ngspice.path))
        small_rows.append(paths.Row(row.case, row.ngspice, {**row.figures,
                                                            "OpenSTA SPEF": sessions.spef[row.case.in_edge]}))
        assert not small_rows[-1].passed

    # the SPEF session's own check against the tables on lumped wires stops the run as well
    with pytest.raises(FanloadError, match="the SPEF session gives stage 1"):
        paths.lumped_agreement(small_rows)


@pytest.mark.tools
def test_sdf_without_the_interconnect_to_the_port_fails_the_read_back(tmp_path, monkeypatch):
    chain, wires = project_chain("isolation"), project_wires("pi_2k")
    tables = paths.chain_tables(chain, LIBRARY)
    edges = {"rise": ["rise", "rise", "fall", "fall", "fall", "rise"],
             "fall": ["fall", "fall", "rise", "rise", "rise", "fall"]}
    predicted = {edge: figures([(0.1 + 0.01 * k, 0.012 + 0.001 * k) for k in range(6)], found)
                 for edge, found in edges.items()}
    written = paths.sdf_text

    def without_port(*arguments):
        return "\n".join(line for line in written(*arguments).splitlines() if "u6/Y out" not in line) + "\n"

    monkeypatch.setattr(paths, "sdf_text", without_port)
    with pytest.raises(FanloadError, match="SDF session gives stage 6 a (rise|fall) wire delay of 0.000000 ns"):
        paths.run_sessions(chain, wires, tables, 0.122474, predicted, LIBRARY, tmp_path)


def test_load_past_the_last_index_is_named_an_extrapolation():
    heavy = paths.WireSet("lumped_20", lumped=20.0)
    stages = paths.predict([paths.Case(HAND, heavy, "rise", 0.06)], {"hand": paths.chain_tables(HAND, CELLS)})[0]
    row = paths.Row(paths.Case(HAND, heavy, "rise", 0.06), paths.Measured([], 1.0),
                    {"fanload": (stages, paths.path_delay(stages))})
    found = paths.extrapolations([row])
    assert found[0].startswith("chain hand, lumped_20, input rise, stage 1: cell_rise extrapolated to load 0.0225 pF")
    # 22.5 fF and more on every net, so every stage's two tables go past the last load
    assert sum("extrapolated to load" in text for text in found) == 6


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stage_in_both_orders(order):
    spans = [(0.050, 0.0), (0.030, 0.0), (0.060, 0.0)][::order]
    predicted = [paths.StageFigures("rise", "rise", delay * factor, wire, 0.01)
                 for (delay, wire), factor in zip(spans, (1.02, 0.91, 1.05)[::order])]
    measured = paths.Measured([paths.StageFigures("rise", "rise", delay, wire, 0.01) for delay, wire in spans], 0.14)
    found = paths.Row(paths.Case(HAND, LUMPED, "rise", 0.06), measured, {"fanload": (predicted, 0.14)})
    stage, error = found.worst_stage()
    assert error == pytest.approx(-9.0) and stage == 2
