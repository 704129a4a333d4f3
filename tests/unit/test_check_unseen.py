"""`lucidflop check unseen`: points file, table reader, lookup, the gate's limit and the worst pick."""

from pathlib import Path

import pytest

from lucidflop.checks import unseen
from lucidflop.checks.unseen import Point, Row, TableId, UnseenError
from lucidflop.liberty import Table, interp2

ROOT = Path(__file__).resolve().parents[2]
TID = TableId("sky130_fd_sc_hd__dfxtp_1", "D", "CLK", "setup_rising", "rise_constraint")
OTHER = TableId("sky130_fd_sc_hd__dfxtp_1", "D", "CLK", "hold_rising", "fall_constraint")
# every corner differs; values in ns
TABLE = Table([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], [[0.035, 0.120, 0.146], [0.009, 0.076, 0.101],
                                                   [0.043, 0.104, 0.114]])


def point(x, y, last=False, tid=TID):
    return Point(tid, x, y, last)


def write_points(tmp_path, text):
    p = tmp_path / "points.toml"
    p.write_text(text)
    return p


def point_text(x, y, last):
    return (f'[[point]]\ncell = "sky130_fd_sc_hd__dfxtp_1"\npin = "D"\nrelated_pin = "CLK"\n'
            f'timing_type = "setup_rising"\ntable = "rise_constraint"\nrelated_ns = {x}\n'
            f'constrained_ns = {y}\nlast_interval = {str(last).lower()}\n')


GOOD = point_text(0.19, 0.37, False) + "\n" + point_text(1.31, 1.17, True)


def test_lookup_off_the_grid_in_both_axes_and_in_the_last_interval():
    # (0.19, 0.37): interval [0.01, 0.5] on both axes; the bilinear weights written out
    d1, d2 = (0.19 - 0.01) / 0.49, (0.37 - 0.01) / 0.49
    want = ((1 - d1) * (1 - d2) * 0.035 + d1 * (1 - d2) * 0.009 + d1 * d2 * 0.076 + (1 - d1) * d2 * 0.120)
    assert interp2(TABLE, 0.19, 0.37) == pytest.approx(want, rel=1e-12)
    # (1.31, 1.17): the last interval [0.5, 1.5] of both axes
    d1, d2 = 0.81, 0.67
    want = ((1 - d1) * (1 - d2) * 0.076 + d1 * (1 - d2) * 0.104 + d1 * d2 * 0.114 + (1 - d1) * d2 * 0.101)
    assert interp2(TABLE, 1.31, 1.17) == pytest.approx(want, rel=1e-12)
    # swapping the axes gives another value: the lookup tells index_1 from index_2
    assert interp2(TABLE, 1.17, 1.31) != pytest.approx(interp2(TABLE, 1.31, 1.17), rel=1e-6)


def test_points_file_good(tmp_path):
    pts = unseen.read_points(write_points(tmp_path, GOOD))
    assert [(p.related_ns, p.constrained_ns, p.last_interval) for p in pts] == [(0.19, 0.37, False),
                                                                               (1.31, 1.17, True)]
    unseen.check_points(pts, {TID: TABLE}, 2)


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[point\\]\\]"),
    ("[[point]]\ncell = 1\n", "exactly"),
    (GOOD.replace("related_ns = 0.19", "related_ns = 'fast'"), "could not convert|point 1"),
    (GOOD.replace("last_interval = false", "last_interval = 'no'"), "last_interval"),
    ("[[point\n", "Expected|point"),
])
def test_points_file_garbled_fails(tmp_path, text, message):
    with pytest.raises(UnseenError, match=message):
        unseen.read_points(write_points(tmp_path, text))


def test_points_file_missing_fails(tmp_path):
    with pytest.raises(UnseenError, match="No such file"):
        unseen.read_points(tmp_path / "none.toml")


@pytest.mark.parametrize("pts, message", [
    ([point(0.5, 0.37), point(1.31, 1.17, True)], "lies on index_1"),
    ([point(0.19, 1.5), point(1.31, 1.17, True)], "lies on index_2"),
    ([point(0.19, 1.6), point(1.31, 1.17, True)], "outside index_2"),
    ([point(0.19, 0.37), point(1.31, 0.37, True)], "marked last_interval"),
    ([point(0.19, 0.37), point(1.31, 1.17)], "no point inside the last interval"),
    ([point(1.31, 1.17, True)], "1 unseen points, the gate asks for 2"),
    ([point(0.19, 0.37), point(1.31, 1.17, True), point(0.2, 0.2, tid=OTHER)], "no such table"),
])
def test_points_that_break_the_rules_fail(pts, message):
    with pytest.raises(UnseenError, match=message):
        unseen.check_points(pts, {TID: TABLE}, 2)


def test_a_table_without_points_fails():
    with pytest.raises(UnseenError, match="0 unseen points"):
        unseen.check_points([point(0.19, 0.37), point(1.31, 1.17, True)], {TID: TABLE, OTHER: TABLE}, 2)


def test_the_gate_just_inside_and_just_past_3_ps():
    inside = [Row(point(0.19, 0.37), 100.0, 102.999, "Q=0")]
    past = [Row(point(0.19, 0.37), 100.0, 103.001, "Q=0")]
    below = [Row(point(0.19, 0.37), 100.0, 96.999, "Q=0")]
    assert unseen.misses(inside, 3.0) == []
    assert unseen.misses(below, 3.0) == [below[0]]
    assert unseen.misses(past, 3.0) == [past[0]]


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_a_table_in_both_orders(order):
    a = Row(point(0.19, 0.37), 50.0, 51.0, "Q=0")
    b = Row(point(1.31, 1.17, True), 50.0, 47.5, "Q=1")
    c = Row(point(0.2, 0.2, tid=OTHER), 10.0, 10.2, "Q=0")
    worst = unseen.worst_rows([a, b, c][::order])
    assert worst[TID] is b and worst[OTHER] is c


def test_limits_from_the_locked_gates_and_a_garbled_file(tmp_path):
    lim = unseen.read_limits(ROOT / "spec/gates.toml")
    assert (lim.abs_ps, lim.per_table) == (3.0, 2)
    bad = tmp_path / "gates.toml"
    bad.write_text("[constraints]\nunseen_abs_ps = 3.0\n")
    with pytest.raises(UnseenError, match="unseen_points_per_table"):
        unseen.read_limits(bad)
    with pytest.raises(UnseenError):
        unseen.read_limits(tmp_path / "none.toml")


def test_the_reader_takes_only_our_own_library(tmp_path):
    from lucidflop import kit
    with pytest.raises(UnseenError, match="not a library that lucidflop wrote"):
        unseen.read_own_tables(kit.shipped_liberty("tt_025C_1v80"), "sky130_fd_sc_hd__dfxtp_1")
