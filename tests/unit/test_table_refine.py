"""Constraint grid refinement (sweep.table.refine) on synthetic tables."""

import math

import pytest

from lucidflop.liberty import Table, interp2
from lucidflop.measure import MeasureError
from lucidflop.sweep.table import refine

SHIPPED = [0.01, 0.5, 1.5]


def bent(x, y):
    """A setup-like table (ps): concave in the constrained slew, a dip in the related slew."""
    return 120 * math.sqrt(y + 0.01) - 40 * math.sqrt(x + 0.02) + 25 * x * x


def measuring(f, log):
    def measure(points):
        log.append(list(points))
        return {p: f(*p) for p in points}
    return measure


def test_a_plane_keeps_the_shipped_grid_after_one_round():
    log = []
    r = refine(SHIPPED, SHIPPED, measuring(lambda x, y: 10 + 30 * x - 20 * y + 5 * x * y, log))
    assert (r.index_1, r.index_2) == (SHIPPED, SHIPPED)
    assert r.rounds == 1 and len(log) == 1 and len(log[0]) == 25  # 9 points, 12 edge midpoints, 4 centres
    assert r.worst_midpoint_ps == pytest.approx(0.0, abs=1e-9) and not r.misses


def test_a_bent_table_gains_points_until_every_measured_midpoint_is_within_1_ps():
    log = []
    r = refine(SHIPPED, SHIPPED, measuring(bent, log))
    assert all(x in r.index_1 for x in SHIPPED) and all(y in r.index_2 for y in SHIPPED)
    assert len(r.index_1) <= 9 and len(r.index_2) <= 9
    assert r.added_1 and r.added_2
    assert not r.misses and r.worst_midpoint_ps <= 1.0
    asked = [p for batch in log for p in batch]
    assert len(asked) == len(set(asked)) == r.measured  # nothing measured twice
    t = Table(r.index_1, r.index_2, r.values)
    for x, y in asked:  # every grid value is the measured one
        if x in r.index_1 and y in r.index_2:
            assert interp2(t, x, y) == pytest.approx(bent(x, y))


def test_a_full_axis_leaves_its_misses_listed():
    r = refine(SHIPPED, SHIPPED, measuring(bent, []), max_points=4)
    assert len(r.index_1) <= 4 and len(r.index_2) <= 4
    assert r.misses and all(err > 1.0 for _, _, err in r.misses)
    assert r.worst_midpoint_ps == pytest.approx(max(e for _, _, e in r.misses))


@pytest.mark.parametrize("a, b, worse", [(30.0, 40.0, 1.0), (200.0, 6.0, 0.255)])
def test_the_worse_interval_is_split_first_in_either_order(a, b, worse):
    """Both intervals of index_1 miss and there is room for one more point: it goes to the interval
    whose midpoint missed more (1.8 against 10 ps, then 12 against 1.5 ps)."""
    def f(x, y):
        return a * (x - 0.01) * (0.5 - x) if x < 0.5 else b * (x - 0.5) * (1.5 - x)
    r = refine(SHIPPED, SHIPPED, measuring(f, []), max_points=4)
    assert r.added_1 == [worse] and r.added_2 == []


def test_a_measurement_that_leaves_out_a_point_fails():
    def measure(points):
        return {p: 1.0 for p in points[1:]}
    with pytest.raises(MeasureError, match="no value"):
        refine(SHIPPED, SHIPPED, measure)


def test_a_garbled_axis_fails():
    with pytest.raises(MeasureError):
        refine([0.5, 0.01, 1.5], SHIPPED, measuring(bent, []))


def test_the_intervals_that_fill_an_axis_are_listed_unchecked_and_not_measured():
    log = []
    r = refine(SHIPPED, SHIPPED, measuring(bent, log), max_points=5)
    asked = {p for batch in log for p in batch}
    assert r.unchecked_1 and len(r.index_1) == 5
    for a, b in r.unchecked_1:
        assert a in r.index_1 and b in r.index_1
        assert not any(x == (a + b) / 2 for x, _ in asked)


# -- past 9 points an axis -------------------------------------------------------------------------------
NINE = [0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1.0, 1.25, 1.5]


def bump(height, centres):
    """A plane with a triangle of the given height at each centre, 0.05 ns wide: the midpoint of an
    interval around a centre misses bilinear interpolation by exactly the height."""
    def f(x, y):
        return 40 + 30 * x - 20 * y + sum(height * max(0.0, 1 - abs(x - c) / 0.05) for c in centres)
    return f


@pytest.mark.parametrize("height, split", [(1.51, True), (1.49, False)])
def test_an_axis_of_9_points_splits_past_1_5_ps_only(height, split):
    r = refine(NINE, SHIPPED, measuring(bump(height, [0.875]), []))
    assert (0.875 in r.index_1) == split
    assert len(r.index_1) == 9 + split and r.index_2 == SHIPPED


def test_an_axis_of_8_points_still_splits_past_1_ps():
    eight = [x for x in NINE if x != 0.3775]
    r = refine(eight, SHIPPED, measuring(bump(1.49, [0.875]), []))
    assert 0.875 in r.index_1 and len(r.index_1) == 9


def test_an_axis_stops_at_13_points_and_lists_what_still_misses():
    centres = [0.07125, 0.19375, 0.31625, 0.43875, 0.625, 0.875, 1.125, 1.375]
    r = refine(NINE, SHIPPED, measuring(bump(5.0, centres), []))
    added = {round(x, 6) for x in r.added_1}
    assert len(r.index_1) == 13 and len(added) == 4 and added < set(centres)
    left = {round(x, 6) for x, _, err in r.misses if err > 1.5}
    assert set(centres) - added <= left


# -- cells whose corners two states set ------------------------------------------------------------------
def with_states(f, state):
    def measure(points):
        return {p: (f(*p), state(*p)) for p in points}
    return measure


def test_the_centre_of_a_cell_with_two_states_at_its_corners_is_measured():
    log = []
    f = bump(3.0, [0.255])  # splits [0.01, 0.5] of index_1 at 0.255

    def measure(points):
        log.append(list(points))
        return with_states(f, lambda x, y: "Q=0" if y < 0.3 else "Q=1")(points)

    r = refine(SHIPPED, SHIPPED, measure)
    asked = {p for batch in log for p in batch}
    assert 0.255 in r.index_1
    two_state = {(0.1325, 0.255), (0.3775, 0.255)}  # the new cells across y = 0.3
    assert two_state <= asked and two_state <= set(r.state_centres)
    assert (0.1325, 1.0) not in asked  # its corners share one state


def test_one_state_everywhere_measures_no_extra_centre():
    log = []
    f = bump(3.0, [0.255])
    plain = refine(SHIPPED, SHIPPED, measuring(f, log))
    one = refine(SHIPPED, SHIPPED, with_states(f, lambda x, y: "Q=0"))
    assert one.measured == plain.measured and one.state_centres == []
