# ------------------------------------------------------------------------
# test_verify.py  Unseen points, bound and refinement
# ------------------------------------------------------------------------

import pytest

from fanload import liberty, verify
from fanload.characterize import Point
from fanload.model import FanloadError, Table
from test_liberty import CORNER, latch

INDEX_1 = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]
INDEX_2 = [0.0005, 0.001, 0.003, 0.009, 0.02, 0.06, 0.16]


def test_midpoints_of_seven_by_seven():
    points = verify.midpoints(INDEX_1, INDEX_2)
    axes = [axis for _, axis in points]
    assert axes.count("both") == 36
    assert axes.count("index_1") == 42 and axes.count("index_2") == 42
    assert (Point(1.0, 0.11), "both") in points


def test_bound_is_larger_of_percent_and_floor():
    assert verify.bound(0.100) == pytest.approx(0.005)
    assert verify.bound(0.020) == pytest.approx(0.002)
    assert verify.bound(0.040) == pytest.approx(0.002)
    assert verify.bound(0.041) == pytest.approx(0.00205)


def plane(x, y):
    return 0.05 + 0.3 * x + 2.0 * y


def test_compare_just_inside_and_just_past_the_bound():
    table = Table([0.1, 0.3], [0.01, 0.03], [[plane(x, y) for y in (0.01, 0.03)] for x in (0.1, 0.3)])
    point = [(Point(0.2, 0.02), "both")]
    exact = plane(0.2, 0.02)
    assert verify.compare(table, "delay", point, [exact / 1.0499])[0].ratio < 1.0
    assert verify.compare(table, "delay", point, [exact / 1.0501])[0].ratio > 1.0
    assert verify.compare(table, "delay", point, [exact / 0.9501])[0].ratio < 1.0
    assert verify.compare(table, "delay", point, [exact / 0.9499])[0].ratio > 1.0


def test_compare_sorts_worst_first_in_both_orders():
    table = Table([0.1, 0.3], [0.01, 0.03], [[0.1, 0.2], [0.3, 0.5]])
    points = [(Point(0.2, 0.02), "both"), (Point(0.1, 0.02), "index_2")]
    values = [0.275, 0.15]
    forward = verify.compare(table, "delay", points, values)
    backward = verify.compare(table, "delay", points[::-1], values[::-1])
    assert forward[0].point == backward[0].point
    assert forward[0].ratio >= forward[1].ratio


def test_compare_missing_figure_fails():
    table = Table([0.1, 0.3], [0.01, 0.03], [[0.1, 0.2], [0.3, 0.5]])
    with pytest.raises(FanloadError):
        verify.compare(table, "delay", [(Point(0.2, 0.02), "both")], [None])
    with pytest.raises(FanloadError):
        verify.compare(table, "delay", [(Point(0.2, 0.02), "both")], [])


def test_refined_adds_rows_and_columns_where_missed():
    miss_row = verify.Miss(Point(1.0, 0.06), "index_1", "delay", 0.004, 0.002)
    miss_both = verify.Miss(Point(0.35, 0.11), "both", "delay", 0.004, 0.002)
    within = verify.Miss(Point(0.015, 0.0005), "index_1", "delay", 0.001, 0.002)
    rows, columns = verify.refined(INDEX_1, INDEX_2, [miss_row, miss_both, within])
    assert rows == sorted(INDEX_1 + [1.0, 0.35])
    assert columns == sorted(INDEX_2 + [0.11])


def written(max_capacitance, last_load=0.28):
    table = Table([0.01, 1.5], [0.0005, last_load], [[0.1, 0.5], [0.3, 0.8]])
    return verify.WrittenArc("X", "A", "positive_unate", "", {"cell_rise": table}, max_capacitance)


def test_max_capacitance_just_inside_and_past_the_last_load():
    assert verify.beyond_tables([written(0.28)]) == []
    assert verify.beyond_tables([written(0.2799)]) == []
    assert len(verify.beyond_tables([written(0.2801)])) == 1


def test_missing_max_capacitance_is_reported():
    assert "no max_capacitance" in verify.beyond_tables([written(None)])[0]


def test_read_written_of_missing_file_fails(tmp_path):
    with pytest.raises(FanloadError, match="not found"):
        verify.read_written(tmp_path / "nokit.lib", "sky130_fd_sc_hd__nokit_cell")


def test_read_written_takes_tables_and_limit():
    from pathlib import Path
    path = Path(__file__).parent.parent / "lib" / "tt_025C_1v80" / "sky130_fd_sc_hd__lpflow_clkbufkapwr_2.lib"
    arcs = verify.read_written(path, "sky130_fd_sc_hd__lpflow_clkbufkapwr_2")
    assert [(arc.related_pin, arc.pin, arc.timing_sense) for arc in arcs] == [("A", "X", "positive_unate")]
    assert set(arcs[0].tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert arcs[0].max_capacitance == arcs[0].tables["cell_rise"].index_2[-1]


def test_read_written_of_latch_skips_constraint_groups(tmp_path):
    result = latch()
    path = liberty.write([result], CORNER, tmp_path)[0]
    arcs = verify.read_written(path, result.view.cell)
    assert [(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense) for arc in arcs] == [
        ("D", "Q", "combinational", "positive_unate"), ("SLEEP_B", "Q", "rising_edge", "non_unate")]
    assert all(set(arc.tables) == set(verify.DELAY_KINDS) for arc in arcs)
    assert result.max_capacitance["Q"] == arcs[0].tables["cell_rise"].index_2[-1]
    assert verify.beyond_tables(arcs) == []
