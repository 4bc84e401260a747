# ------------------------------------------------------------------------
# test_cli.py  Command-line exit codes and output
# ------------------------------------------------------------------------

import json

import pytest

from fanload import cli


def test_unknown_cell_exits_2_naming_it(capsys):
    assert cli.main(["discover", "sky130_fd_sc_hd__nokit_cell"]) == 2
    assert "sky130_fd_sc_hd__nokit_cell" in capsys.readouterr().err


def test_unknown_corner_exits_2(capsys):
    assert cli.main(["lib", "--corner", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_verify_without_written_library_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["verify", "--cell", "lpflow_clkbufkapwr_2"]) == 2
    assert "written Liberty not found" in capsys.readouterr().err


@pytest.mark.ngspice
def test_discover_json_of_kapwr_buffer(capsys):
    assert cli.main(["discover", "lpflow_clkbufkapwr_2", "--json"]) == 0
    view = json.loads(capsys.readouterr().out)
    assert view["functions"] == {"X": "(A)"}
    assert view["always_on"] is True
    assert view["pg_pins"]["KAPWR"]["pg_type"] == "backup_power"
    assert view["pg_pins"]["VPWR"]["used"] is False and view["pg_pins"]["VPWR"]["note"]
    assert [(arc["related_pin"], arc["timing_sense"]) for arc in view["arcs"]] == [("A", "positive_unate")]
