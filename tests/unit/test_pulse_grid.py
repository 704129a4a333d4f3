"""min_pulse_width slew points: where the cell's need meets the ramps' floor."""

import numpy as np
import pytest

from lucidflop.liberty.interp import interp1
from lucidflop.measure import MeasureError
from lucidflop.sweep import pulse_grid
from lucidflop.sweep.pulse_grid import Check, bound_ps, refine, rounds

SHIPPED = [0.01, 0.5, 1.5]


def _need(x_ns: float) -> float:
    """190 ps and a little more with slew, never below the two 20-80% ramps back to back."""
    return max(190.0 + 0.1 * (x_ns * 1000 - 10), x_ns * 1000 / 0.6)


def test_the_bound_is_5_pct_or_2_ps_whichever_is_larger():
    assert bound_ps(100.0) == pytest.approx(5.0) and bound_ps(-100.0) == pytest.approx(5.0)
    assert bound_ps(30.0) == 2.0 and bound_ps(40.0) == pytest.approx(2.0)
    assert Check(0.1, 100.0, 105.01).misses and not Check(0.1, 100.0, 104.99).misses
    assert Check(0.1, 30.0, 27.99).misses and not Check(0.1, 30.0, 28.01).misses
    # a split is made past half the bound
    assert Check(0.1, 100.0, 102.51).splits and not Check(0.1, 100.0, 102.49).splits


def test_a_bend_between_the_shipped_points_gains_points_until_the_line_holds_everywhere():
    r = refine(SHIPPED, lambda xs: {x: _need(x) for x in xs})
    assert r.index[:1] == [0.01] and r.index[-2:] == [0.5, 1.5] and len(r.index) > 3
    assert r.added == [x for x in r.index if x not in SHIPPED]
    assert not r.misses and all(not c.splits for c in r.checks)
    sweep = np.linspace(0.01, 1.5, 2981)
    assert max(abs(interp1(r.index, r.values, x) - _need(x)) / bound_ps(_need(x)) for x in sweep) < 1.0
    # the shipped line alone misses the bend by far more
    shipped = [_need(x) for x in SHIPPED]
    assert abs(interp1(SHIPPED, shipped, 0.1) - _need(0.1)) > 10 * bound_ps(_need(0.1))


def test_a_straight_line_keeps_its_points_and_checks_every_midpoint():
    r = refine(SHIPPED, lambda xs: {x: 100.0 + 40.0 * x for x in xs})
    assert r.index == SHIPPED and r.added == []
    assert [c.x for c in r.checks] == [0.255, 1.0] and all(c.error_ps < 1e-9 for c in r.checks)


def test_a_full_table_lists_its_midpoints_that_miss():
    r = refine(SHIPPED, lambda xs: {x: _need(x) for x in xs}, max_points=4)
    assert len(r.index) == 4 and r.misses
    assert all(c.misses for c in r.misses)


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
        run.send({0.01: 190.0, 0.5: 833.3})
