"""Crossings, t_last50, input threshold times and slews on synthetic waveforms (times in s, volts)."""

import numpy as np
import pytest

from lucidflop.measure import (
    MeasureError,
    Thresholds,
    crossing_times,
    final_rail,
    first_crossing,
    last_crossing,
    t50_input,
    t_last50,
    transition,
)

PS = 1e-12
VDD = 1.8
TH = Thresholds(vdd=VDD)


def pwl(points_ps_frac, dt_ps=1.0, t_end_ps=None):
    """Sample a piecewise-linear waveform given as (time in ps, fraction of VDD) corners."""
    tc = np.array([p[0] for p in points_ps_frac]) * PS
    vc = np.array([p[1] for p in points_ps_frac]) * VDD
    end = tc[-1] if t_end_ps is None else t_end_ps * PS
    t = np.arange(0.0, end / PS + dt_ps / 2, dt_ps) * PS
    return t, np.interp(t, tc, vc)


# --- a ramp with known answers ------------------------------------------------------------------

def test_rising_ramp_known_times():
    # 0 -> VDD from 100 ps to 200 ps, sampled every 7 ps (no sample on any threshold)
    t, v = pwl([(0, 0), (100, 0), (200, 1), (400, 1)], dt_ps=7.0)
    assert crossing_times(t, v, 0.9, "rise") == pytest.approx([150 * PS], abs=1e-18)
    assert crossing_times(t, v, 0.9, "fall").size == 0
    assert t50_input(t, v, TH, "rise") == pytest.approx(150 * PS, abs=1e-18)
    assert t_last50(t, v, TH) == pytest.approx(150 * PS, abs=1e-18)
    assert final_rail(v, TH) == "high"
    # 20%-80% of a 100 ps 0-100% ramp is 60 ps
    assert transition(t, v, TH, "rise") == pytest.approx(60 * PS, abs=1e-18)


def test_falling_ramp_known_times():
    t, v = pwl([(0, 1), (50, 1), (110, 0), (300, 0)], dt_ps=3.0)
    assert t50_input(t, v, TH, "fall") == pytest.approx(80 * PS, abs=1e-18)
    assert t_last50(t, v, TH) == pytest.approx(80 * PS, abs=1e-18)
    assert final_rail(v, TH) == "low"
    assert transition(t, v, TH, "fall") == pytest.approx(36 * PS, abs=1e-18)
    with pytest.raises(MeasureError, match="no full rise transit"):
        transition(t, v, TH, "rise")


def test_unequal_thresholds_pick_their_own_levels():
    th = Thresholds(vdd=VDD, input_rise=0.4, output_fall=0.6, slew_lower_rise=0.1, slew_upper_rise=0.9)
    t, v = pwl([(0, 0), (100, 0), (200, 1), (300, 1), (400, 0), (500, 0)])
    assert t50_input(t, v, th, "rise") == pytest.approx(140 * PS, abs=1e-18)
    assert transition(t, v, th, "rise") == pytest.approx(80 * PS, abs=1e-18)
    assert t_last50(t, v, th) == pytest.approx(340 * PS, abs=1e-18)


def test_slew_derate_divides_the_trip_point_time():
    # Liberty: table value * slew_derate_from_library = time between the slew trip points.
    # A 100 ps straight ramp has a 60 ps 20-80% time; with derate 0.6 its table value is 100 ps.
    t, v = pwl([(0, 0), (100, 0), (200, 1), (400, 1)])
    th = Thresholds(vdd=VDD, slew_derate=0.6)
    assert transition(t, v, th, "rise") == pytest.approx(100 * PS, rel=1e-12)


# --- where a crossing is and is not -------------------------------------------------------------

def test_touching_the_level_is_no_crossing_resting_on_it_and_going_on_is_one():
    t = np.arange(6) * 10 * PS
    touch = np.array([0.0, 0.5, 0.9, 0.5, 0.0, 0.0])
    assert crossing_times(t, touch, 0.9, "either").size == 0
    rest = np.array([0.0, 0.9, 0.9, 0.9, 1.8, 1.8])
    assert crossing_times(t, rest, 0.9, "either") == pytest.approx([10 * PS], abs=1e-18)
    assert crossing_times(t, rest, 0.9, "rise") == pytest.approx([10 * PS], abs=1e-18)


def test_first_and_last_crossing_and_after():
    # two rising 50% crossings: a slow edge at 150 ps, then a fast one at 605 ps
    t, v = pwl([(0, 0), (100, 0), (200, 1), (300, 1), (400, 0), (600, 0), (610, 1), (800, 1)])
    assert first_crossing(t, v, 0.9, "rise") == pytest.approx(150 * PS, abs=1e-18)
    assert last_crossing(t, v, 0.9, "rise") == pytest.approx(605 * PS, abs=1e-18)
    assert first_crossing(t, v, 0.9, "rise", after=200 * PS) == pytest.approx(605 * PS, abs=1e-18)
    assert last_crossing(t, v, 0.9, "rise", after=0.0) == pytest.approx(605 * PS, abs=1e-18)
    assert first_crossing(t, v, 0.9, "either", after=200 * PS) == pytest.approx(350 * PS, abs=1e-18)
    # the other order: a fast edge first, a slow edge last
    t2, v2 = pwl([(0, 0), (100, 0), (110, 1), (300, 1), (400, 0), (600, 0), (700, 1), (800, 1)])
    assert first_crossing(t2, v2, 0.9, "rise") == pytest.approx(105 * PS, abs=1e-18)
    assert last_crossing(t2, v2, 0.9, "rise") == pytest.approx(650 * PS, abs=1e-18)
    with pytest.raises(MeasureError, match="no rise crossing"):
        first_crossing(t, v, 0.9, "rise", after=700 * PS)
    # an input's t50 after a given time is the first crossing after it
    assert t50_input(t, v, TH, "rise", after=160 * PS) == pytest.approx(605 * PS, abs=1e-18)


# --- metastable-looking Q (design review R2) ----------------------------------------------------

METASTABLE_HIGH = [(0, 0), (100, 0), (120, 0.3), (300, 0.3), (340, 0.7), (500, 0.7), (540, 0.3),
                   (700, 0.3), (760, 1.0), (1000, 1.0)]


def test_t_last50_takes_the_last_crossing_towards_the_final_rail():
    t, v = pwl(METASTABLE_HIGH)
    final_50 = (700 + 0.2 / 0.7 * 60) * PS        # 717.14 ps, on the 30% -> 100% swing
    assert crossing_times(t, v, 0.9, "rise") == pytest.approx([320 * PS, final_50], abs=1e-18)
    assert crossing_times(t, v, 0.9, "fall") == pytest.approx([520 * PS], abs=1e-18)
    assert first_crossing(t, v, 0.9, "rise") == pytest.approx(320 * PS, abs=1e-18)
    assert t_last50(t, v, TH) == pytest.approx(final_50, abs=1e-18)
    assert t_last50(t, v, TH, after=100 * PS) == pytest.approx(final_50, abs=1e-18)
    with pytest.raises(MeasureError, match="no rise crossing"):
        t_last50(t, v, TH, after=800 * PS)
    # the slew is the last full 20%-80% transit: 20% at 113.3 ps (up to the 30% plateau), 80% at 742.9 ps
    assert transition(t, v, TH, "rise") == pytest.approx((700 + 0.5 / 0.7 * 60 - (100 + 0.2 / 0.3 * 20)) * PS,
                                                         abs=1e-17)


def test_t_last50_on_a_tail_that_resolves_low():
    t, v = pwl([(0, 0), (100, 0), (140, 0.7), (400, 0.7), (460, 0.3), (600, 0.3), (640, 0), (900, 0)])
    assert t_last50(t, v, TH) == pytest.approx(430 * PS, abs=1e-18)
    assert final_rail(v, TH) == "low"


def test_plateaus_at_30_and_70_percent_are_no_crossing():
    # up to a 30% plateau and back: no 50% crossing at all
    t, v = pwl([(0, 0), (100, 0), (120, 0.3), (500, 0.3), (560, 0), (900, 0)])
    with pytest.raises(MeasureError, match="no fall crossing"):
        t_last50(t, v, TH)
    # starting high, down to a 70% plateau and back up: no crossing either
    t, v = pwl([(0, 1), (100, 1), (120, 0.7), (500, 0.7), (560, 1), (900, 1)])
    with pytest.raises(MeasureError, match="no rise crossing"):
        t_last50(t, v, TH)


def test_one_sided_tail_that_never_leaves_0v_has_no_crossing():
    t = np.arange(0, 1501) * PS
    v = np.zeros_like(t)
    assert final_rail(v, TH) == "low"
    with pytest.raises(MeasureError, match="no fall crossing"):
        t_last50(t, v, TH)


def test_unsettled_end_is_an_error():
    t, v = pwl([(0, 0), (100, 0), (140, 0.5), (900, 0.5)])
    with pytest.raises(MeasureError, match="unsettled"):
        final_rail(v, TH)
    with pytest.raises(MeasureError, match="unsettled"):
        t_last50(t, v, TH)


def test_settle_band_just_inside_and_just_past():
    band = (10.0 / 100.0) * VDD            # the code's band: settle_pct / 100 * vdd
    assert final_rail([band], TH) == "low"
    with pytest.raises(MeasureError, match="unsettled"):
        final_rail([band * (1 + 1e-9)], TH)
    assert final_rail([VDD - band * (1 - 1e-9)], TH) == "high"
    with pytest.raises(MeasureError, match="unsettled"):
        final_rail([VDD - band * (1 + 1e-9)], TH)
    # overshoot past the rail by less than the band is still at that rail; by more it is not
    assert final_rail([VDD + 0.5 * band], TH) == "high"
    with pytest.raises(MeasureError, match="unsettled"):
        final_rail([VDD + 1.5 * band], TH)


# --- slews: the last full transit, in both orders -----------------------------------------------

def test_transition_takes_the_last_full_transit_in_both_orders():
    slow_then_fast = [(0, 0), (100, 0), (200, 1), (300, 1), (400, 0), (500, 0), (550, 1), (700, 1)]
    fast_then_slow = [(0, 0), (100, 0), (150, 1), (300, 1), (400, 0), (500, 0), (600, 1), (700, 1)]
    t, v = pwl(slow_then_fast)
    assert transition(t, v, TH, "rise") == pytest.approx(30 * PS, abs=1e-18)
    assert transition(t, v, TH, "rise", after=0.0) == pytest.approx(30 * PS, abs=1e-18)
    t, v = pwl(fast_then_slow)
    assert transition(t, v, TH, "rise") == pytest.approx(60 * PS, abs=1e-18)
    assert transition(t, v, TH, "fall") == pytest.approx(60 * PS, abs=1e-18)


def test_transition_ignores_a_dip_that_stays_above_the_lower_threshold():
    # 0 -> 90% (full transit, 20% at 120, 80% at 180), dip to 50%, back to 90%: the dip is no transit
    t, v = pwl([(0, 0), (100, 0), (200, 1), (300, 1), (350, 0.5), (400, 1), (600, 1)])
    assert transition(t, v, TH, "rise") == pytest.approx(60 * PS, abs=1e-18)


def test_transition_without_a_full_transit_fails():
    t, v = pwl([(0, 0), (100, 0), (200, 0.7), (600, 0.7)])
    with pytest.raises(MeasureError, match="no full rise transit"):
        transition(t, v, TH, "rise")
    t, v = pwl([(0, 0), (100, 0), (200, 1), (600, 1)])
    with pytest.raises(MeasureError, match="no full rise transit"):
        transition(t, v, TH, "rise", after=300 * PS)


# --- missing and garbled input ------------------------------------------------------------------

GOOD_T = np.arange(5) * 10 * PS
GOOD_V = np.array([0.0, 0.0, 0.9, 1.8, 1.8])


@pytest.mark.parametrize(
    "t, v, message",
    [
        ([], [], "empty"),
        (GOOD_T, [], "empty"),
        (GOOD_T[:1], GOOD_V[:1], "at least 2"),
        (GOOD_T, np.array([0.0, np.nan, 0.9, 1.8, 1.8]), "non-finite"),
        (np.array([0.0, 1e-11, np.nan, 3e-11, 4e-11]), GOOD_V, "non-finite"),
        (np.array([0.0, 1e-11, 1e-11, 3e-11, 4e-11]), GOOD_V, "not strictly increasing"),
        (np.array([0.0, 2e-11, 1e-11, 3e-11, 4e-11]), GOOD_V, "not strictly increasing"),
        (GOOD_T, GOOD_V[:4], "differ in length"),
        (GOOD_T.reshape(1, 5), GOOD_V.reshape(1, 5), "1-D"),
        (["a", "b"], [0.0, 1.0], "not numeric"),
    ],
)
def test_garbled_waveforms_fail(t, v, message):
    with pytest.raises(MeasureError, match=message):
        crossing_times(t, v, 0.9, "rise")
    with pytest.raises(MeasureError, match=message):
        t_last50(t, v, TH)
    with pytest.raises(MeasureError, match=message):
        transition(t, v, TH, "rise")


def test_garbled_arguments_fail():
    with pytest.raises(MeasureError, match="empty"):
        final_rail([], TH)
    with pytest.raises(MeasureError, match="non-finite"):
        final_rail([0.0, np.inf], TH)
    with pytest.raises(MeasureError, match="direction"):
        crossing_times(GOOD_T, GOOD_V, 0.9, "up")
    with pytest.raises(MeasureError, match="direction"):
        t50_input(GOOD_T, GOOD_V, TH, "either")
    with pytest.raises(MeasureError, match="level must be finite"):
        crossing_times(GOOD_T, GOOD_V, np.nan, "rise")
    with pytest.raises(MeasureError, match="after must be finite"):
        first_crossing(GOOD_T, GOOD_V, 0.9, "rise", after=np.nan)


@pytest.mark.parametrize(
    "kwargs, message",
    [
        ({"vdd": 0.0}, "vdd must be > 0"),
        ({"vdd": float("nan")}, "vdd must be finite"),
        ({"vdd": 1.8, "input_rise": 50.0}, "fraction of vdd"),
        ({"vdd": 1.8, "output_fall": 0.0}, "fraction of vdd"),
        ({"vdd": 1.8, "slew_lower_fall": 0.8, "slew_upper_fall": 0.2}, "must lie below"),
        ({"vdd": 1.8, "slew_derate": 0.0}, "slew_derate must be > 0"),
        ({"vdd": 1.8, "settle_pct": 50.0}, "settle_pct"),
        ({"vdd": 1.8, "settle_pct": 0.0}, "settle_pct"),
    ],
)
def test_bad_thresholds_fail(kwargs, message):
    with pytest.raises(MeasureError, match=message):
        Thresholds(**kwargs)
