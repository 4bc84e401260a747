# ------------------------------------------------------------------------
# test_ngspice.py  Runner, cache, deck rendering and arc chunks
# ------------------------------------------------------------------------

import dataclasses
import json
import re
from pathlib import Path

import pytest

from fanload import characterize as ch
from fanload import deck, kit, library, ngspice
from fanload.model import Arc, Cell, CellView, Device, FanloadError, PgPin, Pin

CASES = Path(__file__).parent / "cases"

DECK = """* divider
* ------------------------------------------------------------------------
* divider  Two resistors
* ------------------------------------------------------------------------
V1 top 0 1.8
R1 top mid 1k
R2 mid 0 2k
.control
set num_threads=1
op
let vmid = v(mid)
echo "vmid = $&vmid"
.endc
.end
"""


def run_of(text, expects=("vmid",), may_miss=()):
    return ngspice.Run(name="divider", deck=text, expects=list(expects), may_miss=list(may_miss))


# ------------------------------------------------------------------------
# Cache key
# ------------------------------------------------------------------------

def test_key_changes_with_any_one_character():
    base = ngspice.deck_key(DECK)
    keys = {base}
    for position, character in enumerate(DECK):
        changed = DECK[:position] + ("#" if character != "#" else "$") + DECK[position + 1:]
        keys.add(ngspice.deck_key(changed))
    assert len(keys) == len(DECK) + 1
    assert ngspice.deck_key(DECK) == base


# ------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------

def test_parse_takes_results_and_ignores_others(tmp_path):
    found = ngspice.parse_output(run_of(DECK), "noise = 3\nvmid = 1.2\n", tmp_path / "d.sp")
    assert found == {"vmid": 1.2}


def test_parse_fails_on_error_line(tmp_path):
    with pytest.raises(FanloadError, match="d.sp"):
        ngspice.parse_output(run_of(DECK), "Error: unknown subckt\nvmid = 1.2\n", tmp_path / "d.sp")


def test_parse_fails_on_missing_measurement(tmp_path):
    with pytest.raises(FanloadError, match="vmid missing"):
        ngspice.parse_output(run_of(DECK), "vmid = \n", tmp_path / "d.sp")


def test_parse_allows_listed_missing_measurement(tmp_path):
    text = "Error: measure  delay  trig(TARG) : out of interval\nError: &delay: no such variable.\ndelay_0 = \n"
    found = ngspice.parse_output(run_of(DECK, ["delay_0"], ["delay_*"]), text, tmp_path / "d.sp")
    assert found == {"delay_0": None}


def test_parse_fails_on_garbled_value(tmp_path):
    with pytest.raises(FanloadError, match="unparsed"):
        ngspice.parse_output(run_of(DECK), "vmid = 1.2.3\n", tmp_path / "d.sp")


@pytest.mark.parametrize("line", ["tran simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small"])
def test_parse_fails_on_aborted_analysis(tmp_path, line):
    with pytest.raises(FanloadError, match="ngspice error"):
        ngspice.parse_output(run_of(DECK), f"{line}\nvmid = 1.2\n", tmp_path / "d.sp")


@pytest.mark.parametrize("value", ["-inf", "inf", "nan"])
def test_parse_fails_on_value_that_is_not_finite(tmp_path, value):
    with pytest.raises(FanloadError, match="not finite"):
        ngspice.parse_output(run_of(DECK), f"vmid = {value}\n", tmp_path / "d.sp")


def vector_run():
    return ngspice.Run("table", DECK, ["i0_0", "i1_0"], vectors={"i0_0": 3, "i1_0": 3})


def test_parse_takes_rows_of_values(tmp_path):
    found = ngspice.parse_output(vector_run(), "i0_0 = 1e-3 -2E-04 0\ni1_0 = 4 5 6\n", tmp_path / "t.sp")
    assert found == {"i0_0": [1e-3, -2e-4, 0.0], "i1_0": [4.0, 5.0, 6.0]}


@pytest.mark.parametrize("text, message", [
    ("i0_0 = 1e-3 -2E-04x 0\ni1_0 = 4 5 6\n", "unparsed"),
    ("i0_0 = 1e-3 0\ni1_0 = 4 5 6\n", "holds 2 values, not 3"),
    ("i0_0 = 1 2 3 4\ni1_0 = 4 5 6\n", "holds 4 values, not 3"),
    ("i0_0 = 1 nan 3\ni1_0 = 4 5 6\n", "not finite"),
    ("i0_0 = 1 2 3\n", "i1_0 missing"),
    ("i0_0 = 1 2 3\ni1_0 = \n", "unparsed"),
])
def test_garbled_or_missing_row_fails(tmp_path, text, message):
    with pytest.raises(FanloadError, match=message):
        ngspice.parse_output(vector_run(), text, tmp_path / "t.sp")


def test_cached_row_of_another_length_is_simulated_again(tmp_path, capsys):
    cache = ngspice.Cache(tmp_path)
    run = vector_run()
    cache.put(run, {"i0_0": [1.0, 2.0], "i1_0": [4.0, 5.0, 6.0]})
    assert cache.get(run) is None
    assert "not a row of 3 numbers" in capsys.readouterr().err
    cache.put(run, {"i0_0": [1.0, 2.0, 3.0], "i1_0": [4.0, 5.0, 6.0]})
    assert cache.get(run)["i0_0"] == [1.0, 2.0, 3.0]


# ------------------------------------------------------------------------
# Simulation and cache
# ------------------------------------------------------------------------

@pytest.mark.ngspice
def test_run_and_cache(tmp_path):
    first = ngspice.run([run_of(DECK)], jobs=1, build=tmp_path, progress=False)
    assert first[0]["vmid"] == pytest.approx(1.2, rel=1e-6)
    entry = ngspice.Cache(tmp_path / "cache").path(ngspice.deck_key(DECK))
    assert json.loads(entry.read_text())["results"]["vmid"] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.ngspice
def test_corrupt_cache_entry_is_reported_and_simulated_again(tmp_path, capsys):
    ngspice.run([run_of(DECK)], jobs=1, build=tmp_path, progress=False)
    entry = ngspice.Cache(tmp_path / "cache").path(ngspice.deck_key(DECK))
    entry.write_text("{not json")
    again = ngspice.run([run_of(DECK)], jobs=1, build=tmp_path, progress=False)
    assert again[0]["vmid"] == pytest.approx(1.2, rel=1e-6)
    assert "unreadable" in capsys.readouterr().err
    assert json.loads(entry.read_text())["results"]["vmid"] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.ngspice
def test_garbled_deck_fails_with_its_path(tmp_path):
    garbled = DECK.replace("R2 mid 0 2k", "R2 mid 0 2k\nQ9 what is this")
    with pytest.raises(FanloadError, match=r"worker0.*divider\.sp|divider\.sp"):
        ngspice.run([run_of(garbled)], jobs=1, build=tmp_path, progress=False)


# ------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------

def test_render_fails_on_missing_field():
    with pytest.raises(FanloadError, match="needs the field"):
        deck.render("leakage.sp", kit.corner("tt_025C_1v80"), None, {})


def test_unknown_corner_fails():
    with pytest.raises(FanloadError, match="nokit"):
        kit.corner("nokit")


# ------------------------------------------------------------------------
# Order and progress
# ------------------------------------------------------------------------

def named_runs(count):
    return [run_of(DECK.replace("R1 top mid 1k", f"R1 top mid {k + 1}k")) for k in range(count)]


def test_run_submits_in_the_given_order(tmp_path, monkeypatch):
    started = []

    def fake_simulate(run, folder):
        started.append(run.deck)
        return {"vmid": 1.0}

    monkeypatch.setattr(ngspice, "simulate", fake_simulate)
    runs = named_runs(5)[::-1]
    ngspice.run(runs, jobs=1, build=tmp_path, progress=False)
    assert started == [run.deck for run in runs]


def test_progress_names_the_phase(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "simulate", lambda run, folder: {"vmid": 1.0})
    ngspice.run(named_runs(ngspice.PROGRESS_FROM), jobs=1, build=tmp_path, phase="unseen points")
    assert f"fanload: unseen points {ngspice.PROGRESS_FROM}/{ngspice.PROGRESS_FROM} runs" in capsys.readouterr().err


# ------------------------------------------------------------------------
# Arc decks in chunks
# ------------------------------------------------------------------------

def test_chunks_at_and_just_past_the_limit():
    size = ch.CHUNK_POINTS
    points = [ch.Point(0.1, float(k)) for k in range(4 * size + 1)]
    assert ch.chunks(points[:size]) == [points[:size]]
    past = ch.chunks(points[:size + 1])
    assert len(past) == 2 and sorted(len(part) for part in past) == [size // 2, size // 2 + 1]
    many = ch.chunks(points)
    assert len(many) == 5 and max(len(part) for part in many) - min(len(part) for part in many) <= 1
    assert [point for part in many for point in part] == points
    assert ch.chunks([]) == []


def inverter_job(monkeypatch, tmp_path) -> ch.Job:
    monkeypatch.setattr(kit, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(ngspice, "BUILD", tmp_path)
    text = (CASES / "inverter_loads.spice").read_text()
    block = re.search(r"^\.subckt fanload_case_inverter .*?^\.ends$", text, re.S | re.M).group(0)
    devices = [Device("X1", "nfet", "sky130_fd_pr__nfet_01v8", "Y", "A", "VGND", "VNB", 0.42, 0.15),
               Device("X2", "pfet", "sky130_fd_pr__pfet_01v8_hvt", "Y", "A", "VPWR", "VPB", 0.84, 0.15)]
    cell = Cell("fanload_case_inverter", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], devices, block)
    pg = {"VGND": PgPin("VGND", "primary_ground"), "VNB": PgPin("VNB", "pwell"),
          "VPB": PgPin("VPB", "nwell"), "VPWR": PgPin("VPWR", "primary_power")}
    pins = {"A": Pin("A", "input", "VPWR", "VGND"), "Y": Pin("Y", "output", "VPWR", "VGND")}
    arc = Arc("Y", "A", "combinational", "negative_unate", "", [{}])
    view = CellView(cell.name, ["A"], ["Y"], pins, pg, {"Y": "(!A)"}, {}, [arc])
    conds = ch.Conditions(1.8, 0.5, 0.5, 0.2, 0.8, 1.0)
    on_current = {"sky130_fd_pr__nfet_01v8": 1.2e-4, "sky130_fd_pr__pfet_01v8_hvt": 2.5e-5}
    return ch.Job(cell, view, kit.corner("tt_025C_1v80"), conds, on_current)


class FakeRun:
    """ngspice.run stand-in: every point settles, except those listed as short on the first call."""

    def __init__(self, short_loads=()):
        self.calls = []
        self.short_loads = set(short_loads)

    def __call__(self, runs, jobs=None, build=None, progress=True, phase="ngspice"):
        self.calls.append((phase, [run.deck.count("alterparam cload=") for run in runs]))
        found = []
        for run in runs:
            loads = [float(value) for value in re.findall(r"alterparam cload=(\S+)", run.deck)]
            results = {name: 0.0 for name in run.expects}
            for i, load in enumerate(loads):
                short = len(self.calls) == 1 and round(load * 1e12, 6) in self.short_loads
                results.update({f"delay_{i}": None if short else 1e-10, f"slew_{i}": None if short else 5e-11,
                                f"vbegin_{i}": 1.8, f"vend_{i}": 0.9 if short else 0.0})
            found.append(results)
        return found


def test_measure_hands_decks_largest_first_with_its_phase(tmp_path, monkeypatch):
    job = inverter_job(monkeypatch, tmp_path)
    fake = FakeRun()
    monkeypatch.setattr(ngspice, "run", fake)
    edge = ch.arc_edges(job.view.arcs[0], "fall")[0]
    small = [ch.Point(0.1, 0.001 * (k + 1)) for k in range(3)]
    large = [ch.Point(0.2, 0.001 * (k + 1)) for k in range(ch.CHUNK_POINTS + 1)]
    sim = ch.ArcSimulator(jobs=4)
    sim.measure([(job, edge, small), (job, edge, large)], phase="tables")
    phase, sizes = fake.calls[0]
    assert phase == "tables"
    assert sizes == sorted(sizes, reverse=True) and sorted(sizes) == [3, ch.CHUNK_POINTS // 2, ch.CHUNK_POINTS // 2 + 1]
    assert all(sim.result(job, edge, point).delay == pytest.approx(0.1) for point in small + large)


def test_measure_runs_short_points_of_every_chunk_again_longer(tmp_path, monkeypatch):
    job = inverter_job(monkeypatch, tmp_path)
    points = [ch.Point(0.1, 0.001 * (k + 1)) for k in range(2 * ch.CHUNK_POINTS)]
    fake = FakeRun(short_loads={points[0].load, points[-1].load})
    monkeypatch.setattr(ngspice, "run", fake)
    edge = ch.arc_edges(job.view.arcs[0], "fall")[0]
    sim = ch.ArcSimulator(jobs=4)
    sim.measure([(job, edge, points)], phase="unseen points")
    assert [sizes for _, sizes in fake.calls] == [[ch.CHUNK_POINTS, ch.CHUNK_POINTS], [2]]
    assert [phase for phase, _ in fake.calls] == ["unseen points"] * 2
    assert all(sim.result(job, edge, point).delay == pytest.approx(0.1) for point in points)


# ------------------------------------------------------------------------
# Model subset and chunks against ngspice
# ------------------------------------------------------------------------

def clkinv_fall(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "BUILD", tmp_path)
    prepared, _ = library.prepare("tt_025C_1v80", ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"], 1)
    job = prepared[0]
    arc = next(arc for arc in job.view.arcs if arc.related_pin == "A" and arc.pin == "Y")
    return job, ch.arc_edges(arc, "fall")[0]


@pytest.mark.ngspice
@pytest.mark.parametrize("models, section", [("combined", "tt"), ("combined", "ss"), ("combined", "ff"),
                                             ("ngspice", "tt")])
def test_subset_gives_the_full_library_figures(tmp_path, monkeypatch, models, section):
    job, edge = clkinv_fall(tmp_path, monkeypatch)
    job = dataclasses.replace(job, corner=dataclasses.replace(job.corner, library=models, models=section))
    subset = ch.arc_run(job, edge, [ch.Point(0.1, 0.005)])
    lines = subset.deck.splitlines()
    included = [k for k, line in enumerate(lines) if line.startswith(".include")]
    assert len(included) == 1 and f"/models/{models}_{section}_" in lines[included[0]]
    lines[included[0]] = f'.lib "{kit.models(models)}" {section}'
    full = ngspice.Run("full_library", "\n".join(lines) + "\n", subset.expects, subset.may_miss)
    with_subset, with_full = ngspice.run([subset, full], jobs=2, build=tmp_path, progress=False)
    assert with_subset["delay_0"] is not None and with_subset["slew_0"] is not None
    assert (with_subset["delay_0"], with_subset["slew_0"]) == (with_full["delay_0"], with_full["slew_0"])
    assert with_subset == with_full


@pytest.mark.ngspice
def test_chunked_decks_give_the_one_deck_figures(tmp_path, monkeypatch):
    job, edge = clkinv_fall(tmp_path, monkeypatch)
    points = [ch.Point(transition, load) for transition in (0.01, 1.5) for load in (0.0005, 0.005, 0.05)]
    found = []
    for size in (len(points), 2):
        monkeypatch.setattr(ch, "CHUNK_POINTS", size)
        sim = ch.ArcSimulator(jobs=3)
        sim.measure([(job, edge, points)])
        found.append([sim.result(job, edge, point) for point in points])
    assert found[0] == found[1]
