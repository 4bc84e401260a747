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


def test_midpoints_of_one_axis_have_no_second_variable():
    assert verify.midpoints([0.01, 0.5, 1.5], []) == [(Point(0.255, None), "index_1"), (Point(1.0, None), "index_1")]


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


def test_refined_one_axis_table_keeps_no_second_index():
    miss = verify.Miss(Point(0.255, None), "index_1", "rise_constraint", -0.0104, 0.002)
    assert verify.refined([0.01, 0.5, 1.5], [], [miss]) == ([0.01, 0.255, 0.5, 1.5], [])


def test_negative_constraint_just_past_the_floor():
    # A hold of -30 ps takes the 2 ps floor, since 5 % of it is 1.5 ps.
    table = Table([0.01, 0.5], [0.01, 0.5], [[-0.030, -0.030], [-0.030, -0.030]])
    point = [(Point(0.255, 0.255), "both")]
    assert verify.compare(table, "rise_constraint", point, [-0.0320 + 1e-6])[0].ratio < 1.0
    assert verify.compare(table, "rise_constraint", point, [-0.0320 - 1e-6])[0].ratio > 1.0
    assert verify.compare(table, "rise_constraint", point, [-0.0280 - 1e-6])[0].ratio < 1.0
    assert verify.compare(table, "rise_constraint", point, [-0.0280 + 1e-6])[0].ratio > 1.0


@pytest.mark.parametrize("predicted", [0.180, -0.300, 0.010, -0.024, 0.0])
def test_allowed_values_end_where_the_bound_is_met(predicted):
    low, high = verify.allowed(predicted)
    for end in (low, high):
        assert abs(predicted - end) == pytest.approx(verify.bound(end), rel=1e-9)
    for inside in (low + 1e-7, high - 1e-7):
        assert abs(predicted - inside) <= verify.bound(inside)
    for outside in (low - 1e-7, high + 1e-7):
        assert abs(predicted - outside) > verify.bound(outside)


def test_allowed_values_of_a_large_figure_follow_the_percent():
    # 5 % of the value, not of the prediction: 0.18 / 0.95 and 0.18 / 1.05
    assert verify.allowed(0.180) == pytest.approx((0.180 / 1.05, 0.180 / 0.95))
    assert verify.allowed(-0.180) == pytest.approx((-0.180 / 0.95, -0.180 / 1.05))
    assert verify.allowed(0.010) == pytest.approx((0.008, 0.012))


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


def test_read_written_constraints_of_latch(tmp_path):
    result = latch()
    path = liberty.write([result], CORNER, tmp_path)[0]
    groups = verify.read_written(path, result.view.cell, verify.CONSTRAINT_KINDS)
    assert [(g.pin, g.related_pin, g.timing_type, sorted(g.tables)) for g in groups] == [
        ("D", "SLEEP_B", "setup_falling", ["fall_constraint", "rise_constraint"]),
        ("D", "SLEEP_B", "hold_falling", ["fall_constraint", "rise_constraint"]),
        ("SLEEP_B", "SLEEP_B", "min_pulse_width", ["rise_constraint"])]
    hold = result.constraints[1].fall_constraint
    assert groups[1].tables["fall_constraint"] == hold
    assert groups[2].tables["rise_constraint"].index_2 == []


def constraint_text(tmp_path, old, new):
    result = latch()
    path = liberty.write([result], CORNER, tmp_path)[0]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path, result.view.cell


def test_pulse_width_with_a_second_index_fails(tmp_path):
    path, cell = constraint_text(tmp_path, 'rise_constraint ("constraint_3_0_1") {\n',
                                 'rise_constraint ("constraint_3_0_1") {\n index_2("0.01, 0.5, 1.5");\n')
    with pytest.raises(FanloadError, match="one axis has an index_2"):
        verify.read_written(path, cell, verify.CONSTRAINT_KINDS)


@pytest.mark.parametrize("old, new, text", [
    ('values("0.0600000000, 0.1250000000, 0.1800000000")', 'values("0.0600000000, 0.1250000000")', "do not match"),
    ('values("0.0600000000, 0.1250000000, 0.1800000000")', 'values("0.06, x, 0.18")', "unparsed values"),
    # a second row of a one-axis table is not dropped
    ('values("0.0600000000, 0.1250000000, 0.1800000000")', 'values("0.06, 0.125, 0.18", "0.07, 0.13, 0.19")',
     "do not match"),
])
def test_garbled_constraint_values_fail(tmp_path, old, new, text):
    path, cell = constraint_text(tmp_path, old, new)
    with pytest.raises(FanloadError, match=text):
        verify.read_written(path, cell, verify.CONSTRAINT_KINDS)


def test_timing_group_with_two_tables_of_a_kind_fails(tmp_path):
    # the hold group's fall_constraint renamed, so the group holds two rise_constraint tables
    result = latch()
    path = liberty.write([result], CORNER, tmp_path)[0]
    text = path.read_text()
    start = text.index('timing_type : "hold_falling"')
    group = text.rindex("timing () {", 0, start)
    path.write_text(text[:group] + text[group:start].replace("fall_constraint (", "rise_constraint (", 1) + text[start:])
    with pytest.raises(FanloadError, match="holds 2 rise_constraint tables"):
        verify.read_written(path, result.view.cell, verify.CONSTRAINT_KINDS)
