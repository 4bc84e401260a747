# ------------------------------------------------------------------------
# test_ngspice.py  Runner, cache and deck rendering
# ------------------------------------------------------------------------

import json

import pytest

from fanload import deck, kit, ngspice
from fanload.model import FanloadError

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
