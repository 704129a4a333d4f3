"""Index grids: shipped points plus midpoints added where bilinear interpolation misses by more than 2%."""

import numpy as np
import pytest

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
