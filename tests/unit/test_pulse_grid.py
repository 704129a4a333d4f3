"""min_pulse_width slew points: where the cell's need meets the ramps' floor."""

import numpy as np
import pytest

from lucidflop.liberty.interp import interp1
from lucidflop.measure import MeasureError
from lucidflop.sweep import pulse_grid
from lucidflop.sweep.pulse_grid import Check, Width, bend_share, bound_ps, refine, rounds

SHIPPED = [0.01, 0.5, 1.5]


def _floor(x_ns: float) -> float:
    """The two 20-80% ramps back to back."""
    return x_ns * 1000 / 0.6


def _need(x_ns: float) -> float:
    """190 ps and a little more with slew, never below the floor."""
    return max(190.0 + 0.1 * (x_ns * 1000 - 10), _floor(x_ns))


def _dip(x_ns: float) -> float:
    """A need that curves down into the floor: 119.33 ps at 0.01 ns, 116.78 at 0.040625, 112.5 at 0.0675."""
    d = x_ns - 0.01
    return max(119.33 - 42.79 * d - 1321.6 * d * d, _floor(x_ns))


def _widths(f):
    return lambda xs: {x: Width(f(x), _floor(x), f(x) <= _floor(x)) for x in xs}


def _worst_share(r, f) -> float:
    sweep = np.linspace(0.01, 1.5, 29801)
    return max(abs(interp1(r.index, r.values, x) - f(x)) / bound_ps(f(x)) for x in sweep)


def test_the_bound_is_5_pct_or_2_ps_whichever_is_larger():
    assert bound_ps(100.0) == pytest.approx(5.0) and bound_ps(-100.0) == pytest.approx(5.0)
    assert bound_ps(30.0) == 2.0 and bound_ps(40.0) == pytest.approx(2.0)
    assert Check(0.1, 100.0, 105.01).misses and not Check(0.1, 100.0, 104.99).misses
    assert Check(0.1, 30.0, 27.99).misses and not Check(0.1, 30.0, 28.01).misses
    # a split is made past half the bound
    assert Check(0.1, 100.0, 102.51).splits and not Check(0.1, 100.0, 102.49).splits


def test_a_bend_between_the_shipped_points_gains_points_until_the_line_holds_everywhere():
    r = refine(SHIPPED, _widths(_need))
    assert r.index[:1] == [0.01] and r.index[-2:] == [0.5, 1.5] and len(r.index) > 3
    assert r.added == [x for x in r.index if x not in SHIPPED]
    assert not r.misses and all(not c.splits for c in r.checks)
    assert _worst_share(r, _need) < 1.0
    # the shipped line alone misses the bend by far more
    shipped = [_need(x) for x in SHIPPED]
    assert abs(interp1(SHIPPED, shipped, 0.1) - _need(0.1)) > 10 * bound_ps(_need(0.1))


def test_a_need_that_dips_into_the_floor_is_bracketed_where_the_midpoint_alone_would_not_split():
    # the interval of the fault: its midpoint misses by less than the split share
    a, b = 0.01, 0.07125
    mid = Check((a + b) / 2, _dip((a + b) / 2), (_dip(a) + _dip(b)) / 2)
    assert not mid.splits and mid.error_ps == pytest.approx(2.26, abs=0.02)
    x = 0.0665
    assert abs(interp1([a, b], [_dip(a), _dip(b)], x) - _dip(x)) > bound_ps(_dip(x))

    r = refine(SHIPPED, _widths(_dip))
    assert not r.misses and not r.open_bends and len(r.index) <= pulse_grid.MAX_POINTS
    assert len(r.bends) == 1
    left, right, share = r.bends[0]
    assert left < 0.0675 < right and share <= pulse_grid.SPLIT_SHARE
    assert _worst_share(r, _dip) < 0.5


def test_bend_share_is_the_span_over_the_bound_at_the_left_floor_in_either_order():
    need, ramp = Width(110.0, 100.0, False), Width(104.0, 104.0, True)
    assert bend_share(need, ramp) == pytest.approx(10.0 / 5.0)
    # ramp-limited on the left: the span starts at its floor
    assert bend_share(Width(100.0, 100.0, True), Width(112.0, 104.0, False)) == pytest.approx(12.0 / 5.0)
    assert bend_share(need, Width(120.0, 110.0, False)) is None
    assert bend_share(ramp, Width(120.0, 120.0, True)) is None
    # the larger end sets the span, either end
    assert bend_share(Width(103.0, 100.0, False), Width(106.0, 106.0, True)) == pytest.approx(6.0 / 5.0)
    assert bend_share(Width(107.0, 100.0, False), Width(106.0, 106.0, True)) == pytest.approx(7.0 / 5.0)
    # a floor under 40 ps takes the 2 ps bound
    assert bend_share(Width(31.0, 30.0, False), Width(31.5, 31.5, True)) == pytest.approx(1.5 / 2.0)


def test_a_bend_just_past_half_the_bound_is_split_and_one_just_within_is_kept():
    def refined(share):
        # need 100 + x ps, floor from F at 0 to 101 ps at 1 ns, ramp-limited at 1 ns only: a bend of this share
        f0 = 101.0 / (1.0 + 0.05 * share)
        floor = lambda x: f0 + (101.0 - f0) * x  # noqa: E731
        return refine([0.0, 1.0], lambda xs: {x: Width(101.0, 101.0, True) if x == 1.0
                                              else Width(100.0 + x, floor(x), False) for x in xs})

    r = refined(0.51)
    assert 0.5 in r.index
    r = refined(0.49)
    assert r.index == [0.0, 1.0] and r.bends == [(0.0, 1.0, pytest.approx(0.49))]
    assert [c.x for c in r.checks] == [0.5] and r.checks[0].error_ps < 1e-9


def test_a_straight_line_keeps_its_points_and_checks_every_midpoint():
    f = lambda x: 100.0 + 40.0 * x  # noqa: E731
    r = refine(SHIPPED, lambda xs: {x: Width(f(x), 10.0, False) for x in xs})
    assert r.index == SHIPPED and r.added == [] and r.bends == []
    assert [c.x for c in r.checks] == [0.255, 1.0] and all(c.error_ps < 1e-9 for c in r.checks)


def test_a_full_table_lists_its_midpoints_that_miss_and_its_open_bends():
    r = refine(SHIPPED, _widths(_need), max_points=4)
    assert len(r.index) == 4 and r.misses
    assert all(c.misses for c in r.misses)
    assert r.open_bends and all(share > 1.0 for _, _, share in r.open_bends)


def test_the_worst_check_is_the_largest_share_of_its_bound_in_either_order():
    a, b = Check(0.1, 100.0, 104.0), Check(0.2, 30.0, 28.5)  # 0.8 and 0.75 of their bounds
    for checks in ([a, b], [b, a]):
        assert pulse_grid.Refined([0.0, 1.0], [1.0, 2.0], [], checks).worst is a
    assert pulse_grid.Refined([0.0, 1.0], [1.0, 2.0], []).worst is None


def test_a_garbled_index_or_a_lacking_width_fails():
    with pytest.raises(MeasureError, match="two increasing points"):
        next(rounds([0.5, 0.01, 1.5]))
    with pytest.raises(MeasureError, match="two increasing points"):
        next(rounds([0.5]))
    run = rounds(SHIPPED)
    assert next(run) == SHIPPED
    with pytest.raises(MeasureError, match="no width at"):
        run.send({0.01: Width(190.0, 16.7, False), 0.5: Width(833.3, 833.3, True)})


@pytest.mark.parametrize("garbled", [190.0, Width(16.0, 16.7, False), Width(17.0, 16.7, True)],
                         ids=["bare number", "under its floor", "ramp-limited off its floor"])
def test_a_width_that_is_no_width_fails(garbled):
    run = rounds(SHIPPED)
    next(run)
    with pytest.raises(MeasureError, match="not a width"):
        run.send({0.01: garbled, 0.5: Width(833.3, 833.3, True), 1.5: Width(2500.0, 2500.0, True)})
