"""Index grids: shipped points plus midpoints added where bilinear interpolation misses by more than 2%."""

from pathlib import Path

import numpy as np
import pytest

from lucidflop import build, figures
from lucidflop.measure import MeasureError
from lucidflop.sweep import grid

X = grid.dense_axis([0.01, 0.1, 0.5, 1.5])
Y = grid.dense_axis([0.001, 0.01, 0.1])


def _dense(f):
    return np.array([[f(x, y) for y in Y] for x in X])


def test_dense_axis_holds_every_midpoint_and_refuses_bad_indices():
    assert grid.dense_axis([1.0, 2.0, 4.0]) == [1.0, 1.5, 2.0, 3.0, 4.0]
    with pytest.raises(MeasureError):
        grid.dense_axis([1.0, 1.0])
    with pytest.raises(MeasureError):
        grid.dense_axis([2.0])


def test_bilinear_data_needs_no_added_point():
    ch = grid.choose(_dense(lambda x, y: 0.2 + 0.3 * x + 2 * y + 5 * x * y), X, Y, limit_pct=2.0)
    assert ch.added_1 == [] and ch.added_2 == [] and ch.misses == []
    assert ch.table.index_1 == [0.01, 0.1, 0.5, 1.5]
    assert ch.worst.pct < 1e-9


def test_curvature_in_the_last_interval_adds_that_midpoint_only():
    # quadratic in x past 0.5: the midpoint 1.0 misses; everything else is linear
    ch = grid.choose(_dense(lambda x, y: 0.2 + y + (max(x - 0.5, 0) ** 2)), X, Y, limit_pct=2.0)
    assert ch.added_1 == [1.0] and ch.added_2 == []
    assert ch.table.index_1 == [0.01, 0.1, 0.5, 1.0, 1.5]
    assert len(ch.table.values) == 5 and ch.misses == []


@pytest.mark.parametrize("big,small", [(0.3, 1.0), (1.0, 0.3)])
def test_with_room_for_one_point_the_larger_miss_wins_in_either_order(big, small):
    d = _dense(lambda x, y: 1.0 + 0 * x + 0 * y)
    d[X.index(big), :] = 0.90  # 11% off the bilinear value
    d[X.index(small), :] = 0.95  # 5% off
    ch = grid.choose(d, X, Y, limit_pct=2.0, max_points=5)
    assert ch.added_1 == [big]
    assert {round(m.x, 6) for m in ch.misses} == {small}


def test_both_axes_are_added_when_both_bend():
    f = lambda x, y: 0.2 + 0.5 * (max(x - 0.5, 0) ** 2) + 40 * (max(y - 0.01, 0) ** 2)  # noqa: E731
    ch = grid.choose(_dense(f), X, Y, limit_pct=2.0)
    assert ch.added_1 == [1.0] and ch.added_2 == [0.055] and ch.misses == []


def test_a_miss_just_past_the_limit_adds_a_point_and_one_just_inside_does_not():
    base = _dense(lambda x, y: 1.0 + 0 * x + 0 * y)
    i = X.index(1.0)
    j = Y.index(0.01)
    inside, past = base.copy(), base.copy()
    inside[i, j] = 1.0 / 1.0199  # interp 1.0 vs measured 0.98049: 1.99%
    past[i, j] = 1.0 / 1.0201  # 2.01%
    assert grid.choose(inside, X, Y, limit_pct=2.0).added_1 == []
    assert grid.choose(past, X, Y, limit_pct=2.0).added_1 == [1.0]


def test_full_axes_leave_the_misses_listed():
    rng = np.random.default_rng(7)
    noisy = 1.0 + rng.uniform(0.0, 0.5, size=(len(X), len(Y)))
    ch = grid.choose(noisy, X, Y, limit_pct=2.0, max_points=5)
    assert len(ch.table.index_1) == 5 and len(ch.table.index_2) == 5
    assert ch.misses and all(m.pct > 2.0 for m in ch.misses)


def test_constraint_limit_in_ps_and_bad_input():
    d = _dense(lambda x, y: 0.05 + 0.1 * x)
    d[X.index(1.0), 0] += 0.0011
    assert grid.choose(d, X, Y, limit_abs=0.001).added_1 == [1.0]
    with pytest.raises(MeasureError, match="one limit"):
        grid.choose(d, X, Y)
    bad = d.copy()
    bad[0, 0] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        grid.choose(bad, X, Y, limit_pct=2.0)
    with pytest.raises(MeasureError, match="shape"):
        grid.choose(d[:-1], X, Y, limit_pct=2.0)


# axes past nine points

WIDE = grid.dense_axis([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])  # 13 points


def test_a_table_that_bends_everywhere_takes_the_whole_dense_axis():
    # exp misses every midpoint by 12.8% against the chord
    d = np.array([[np.exp(x) * (1.0 + y) for y in Y] for x in WIDE])
    ch = grid.choose(d, WIDE, Y, limit_pct=2.0)
    assert ch.table.index_1 == WIDE and len(ch.added_1) == 6 and ch.misses == []
    nine = grid.choose(d, WIDE, Y, limit_pct=2.0, max_points=9)
    assert len(nine.table.index_1) == 9 and len(nine.misses) == 4 * len(Y)


def test_a_table_that_meets_the_limit_within_nine_points_keeps_its_grid():
    # 1.5% at each midpoint of x and 1% at y's first: only centre points miss, and an x point fixes
    # one better than the y point, so room past 9 would take all of x instead of the y point
    d = np.ones((len(WIDE), len(Y)))
    d[1::2, :] -= 0.015
    d[:, 1] -= 0.01
    ch = grid.choose(d, WIDE, Y, limit_pct=2.0)
    assert len(ch.table.index_1) == 9 and ch.added_2 == [Y[1]] and ch.misses == []
    nine = grid.choose(d, WIDE, Y, limit_pct=2.0, max_points=9)
    assert (ch.table, ch.added_1, ch.added_2) == (nine.table, nine.added_1, nine.added_2)


# the 5% or 2 ps bound

SHIPPED_X, SHIPPED_Y = X[::2], Y[::2]
SMALL = (X.index(0.055), 1)  # 15.5 ps, where 2 ps is the larger bound
LARGE = (X.index(1.0), 1)  # 110 ps, where 5% is


def _linear():
    d = _dense(lambda x, y: 0.01 + 0.1 * x + 0 * y)
    t = grid.Table(index_1=SHIPPED_X, index_2=SHIPPED_Y,
                   values=[[0.01 + 0.1 * x for _ in SHIPPED_Y] for x in SHIPPED_X])
    return d, t


def _off(d, small_ps=None, large_of_bound=None):
    """Move the small point by small_ps and the large one by large_of_bound times its 5% bound."""
    d = d.copy()
    if small_ps is not None:
        d[SMALL] += small_ps * 1e-3
    if large_of_bound is not None:
        d[LARGE] /= 1.0 + 0.05 * large_of_bound
    return d


def _past(d, t):
    return grid.past_bound(d, X, Y, t, 5.0, 0.002)


def test_an_exact_table_has_no_point_past_the_bound():
    d, t = _linear()
    assert _past(d, t) == []


@pytest.mark.parametrize("small_ps,large_of_bound,past", [
    (2.01, None, [SMALL]), (1.99, None, []), (None, 1.01, [LARGE]), (None, 0.99, []), (1.99, 0.99, [])])
def test_a_point_just_past_either_bound_is_listed_and_one_just_within_is_not(small_ps, large_of_bound, past):
    d, t = _linear()
    got = _past(_off(d, small_ps, large_of_bound), t)
    assert [(X.index(m.x), Y.index(m.y)) for m in got] == past
    if small_ps == 1.99:
        # 11% off the measured value, within the bound all the same
        assert grid.Miss(X[SMALL[0]], Y[1], d[SMALL] + 1.99e-3, d[SMALL]).pct > 10.0


@pytest.mark.parametrize("small_ps,large_of_bound,first", [(2.01, 1.02, LARGE), (2.1, 1.01, SMALL)])
def test_the_worst_against_its_own_bound_comes_first_in_either_order(small_ps, large_of_bound, first):
    d, t = _linear()
    got = _past(_off(d, small_ps, large_of_bound), t)
    assert len(got) == 2 and (X.index(got[0].x), Y.index(got[0].y)) == first


def test_a_garbled_table_or_grid_fails_the_bound():
    d, t = _linear()
    bad = d.copy()
    bad[SMALL] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        _past(bad, t)
    with pytest.raises(MeasureError, match="shape"):
        _past(d[:, :-1], t)
    stray = grid.Table(index_1=[0.02, *SHIPPED_X[1:]], index_2=SHIPPED_Y, values=t.values)
    with pytest.raises(MeasureError, match="not drawn from the dense axes"):
        _past(d, stray)


def test_a_delay_table_past_the_bound_stops_the_build(monkeypatch):
    fig = figures.read(Path(__file__).resolve().parents[2] / "lib/plain/lucidflop_plain_tt_025C_1v80.json")
    name = "sky130_fd_sc_hd__inv_1"
    arc = figures.of(fig, "delay_arc", name)[0]
    assert set(build._delays(fig, name, arc)) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    # cell_fall holds every dense point, so cell_rise is the first to miss
    monkeypatch.setattr(build, "DELAY_BOUND_PCT", 0.1)
    monkeypatch.setattr(build, "DELAY_BOUND_PS", 0.01)
    with pytest.raises(build.BuildError, match=r"inv_1 A->Y negative_unate cell_rise: \d+ measured points miss "
                                               r"bilinear by more than 0.1% or 0.01 ps, the worst at"):
        build._delays(fig, name, arc)
