"""min_pulse_width on synthetic waveforms (no ngspice): plans, the readout, the pass criterion, the search."""

import re
from pathlib import Path

import numpy as np
import pytest

from lucidflop import cells
from lucidflop.measure import MeasureError, Thresholds, bisection_count, crossing_times
from lucidflop.measure.pulse import PULSE_KINDS, measure_pulse, pulse_pass
from lucidflop.spice import sources_digest
from lucidflop.sweep import pulse, snapshot, waves

TH = Thresholds(vdd=1.8)
PS = 1e-12
FS = 1e-15
LOAD = 0.5e-15
SLEWS = (0.01e-9, 0.5e-9, 1.5e-9)
KINDS = tuple(PULSE_KINDS)
CLOCK_KINDS = ("clk_high", "clk_high_q_fall", "clk_low", "clk_low_q_fall")
DFX = "sky130_fd_sc_hd__dfxtp_1"
DFR = "sky130_fd_sc_hd__dfrtp_4"
BAND = 0.1 * 1.8
EPS_V = 0.002


def _names(kind):
    return ("v(clk)", "v(d)", "v(reset_b)" if kind == "clear_low" else None, "v(q)")


def _pulsed(plan):
    """The pulsed pin's PWL from the pulse's first corner on."""
    points = plan.clear if plan.kind == "clear_low" else plan.clk
    return [p for p in points if p[0] >= plan.t_ready]


def _cross(points, th, direction):
    t, v = np.array(points).T
    return crossing_times(t, v, th.input_v(direction), direction)


# plans

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("extra", [0.0, 0.3 * FS, 1 * PS, 123.4567 * PS, 2e-9])
def test_plan_edges_in_order_on_the_grid_and_the_width_exact(kind, slew, extra):
    w = pulse.min_width_s(kind, slew, TH) + extra
    plan = pulse.pulse_plan(kind, slew, w, LOAD, TH)
    for points in (plan.clk, plan.d) + ((plan.clear,) if plan.clear is not None else ()):
        t = np.array([p[0] for p in points])
        assert np.all(np.diff(t) > 0)
        inside = t[t <= plan.tstop]
        assert np.all(np.abs(inside / FS - np.round(inside / FS)) < 1e-3)
    first, second = PULSE_KINDS[kind].first, PULSE_KINDS[kind].second
    (a,), (b,) = _cross(_pulsed(plan), TH, first), _cross(_pulsed(plan), TH, second)
    assert plan.t_ready < a < b < plan.tstop
    assert b - a == pytest.approx(w, abs=1 * FS)
    assert a == pytest.approx(plan.t_first, abs=1 * FS) and b == pytest.approx(plan.t_second, abs=1 * FS)
    corners = _pulsed(plan)
    assert corners[0][0] == plan.t_ready and len(corners) in (3, 4)
    assert plan.tstop >= corners[-1][0] + waves.settle_s(LOAD) + 2 * pulse.CLK_Q_BOUND_S - FS
    assert plan.tmax == 2 * PS


@pytest.mark.parametrize("kind", KINDS)
def test_w_min_is_the_triangle_of_two_ramps(kind):
    w_min = pulse.min_width_s(kind, 0.5e-9, TH)
    assert w_min == pytest.approx(0.5e-9 / 0.6, rel=1e-12)  # 50% thresholds: one whole ramp
    plan = pulse.pulse_plan(kind, 0.5e-9, w_min, LOAD, TH)
    corners = _pulsed(plan)
    assert len(corners) == 3
    assert corners[1][1] == (TH.vdd if PULSE_KINDS[kind].first == "rise" else 0.0)


# rise and fall ramps of unequal length, each one the longer
UNEVEN = (
    Thresholds(vdd=1.8, input_rise=0.3, input_fall=0.6, slew_lower_rise=0.1, slew_upper_rise=0.9),
    Thresholds(vdd=1.8, input_rise=0.3, input_fall=0.6, slew_lower_fall=0.1, slew_upper_fall=0.9),
)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("th", UNEVEN)
@pytest.mark.parametrize("slew", [waves.PREAMBLE_SLEW_S, 0.2e-9])
def test_w_min_and_the_width_follow_uneven_thresholds(kind, th, slew):
    r_rise, r_fall = waves.ramp_s(slew, th, "rise"), waves.ramp_s(slew, th, "fall")
    # a high pulse rises past 30% and falls from 100% to 60%; a low one falls past 60% and rises to 30%
    want = 0.7 * r_rise + 0.4 * r_fall if PULSE_KINDS[kind].first == "rise" else 0.6 * r_fall + 0.3 * r_rise
    assert pulse.min_width_s(kind, slew, th) == pytest.approx(want, rel=1e-12)
    for w in (want, want + 37.25 * PS):
        plan = pulse.pulse_plan(kind, slew, w, LOAD, th)
        spec = PULSE_KINDS[kind]
        (a,), (b,) = _cross(_pulsed(plan), th, spec.first), _cross(_pulsed(plan), th, spec.second)
        assert b - a == pytest.approx(w, abs=1 * FS) and a == pytest.approx(plan.t_first, abs=1 * FS)
        for points in (plan.clk, plan.d, plan.clear or []):
            t = [p[0] for p in points]
            assert t == sorted(set(t))
            assert all(x < plan.t_ready or x >= plan.tstop for x in t if x not in dict(_pulsed(plan)))


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("short", [1 * FS, 5 * PS])
def test_a_pulse_below_w_min_raises(kind, short):
    w_min = pulse.min_width_s(kind, 0.01e-9, TH)
    with pytest.raises(MeasureError, match="narrower"):
        pulse.pulse_plan(kind, 0.01e-9, w_min - short, LOAD, TH)


@pytest.mark.parametrize("bad", [dict(width_s=0.0), dict(width_s=-5 * PS), dict(load_f=0.0), dict(slew_s=0.0)])
def test_a_plan_refuses_a_width_load_or_slew_that_is_not_positive(bad):
    args = dict(kind="clk_high", slew_s=0.01e-9, width_s=100 * PS, load_f=LOAD, th=TH) | bad
    with pytest.raises(MeasureError):
        pulse.pulse_plan(**args)


def test_an_unknown_kind_raises():
    with pytest.raises(MeasureError, match="pulse kind"):
        pulse.min_width_s("preset_low", 0.01e-9, TH)


def _e1_end():
    return 50 * PS + max(waves.ramp_s(waves.PREAMBLE_SLEW_S, TH, "rise"),
                         waves.ramp_s(waves.PREAMBLE_SLEW_S, TH, "fall")) + 0.5 * waves.ramp_s(
        waves.PREAMBLE_SLEW_S, TH, "rise")


def test_clk_high_preamble_captures_zero_then_raises_d_and_waits():
    plan = pulse.pulse_plan("clk_high", 0.5e-9, 900 * PS, LOAD, TH)
    before = [p for p in plan.clk if p[0] < plan.t_ready]
    (e1,), (e1_fall,) = _cross(before, TH, "rise"), _cross(before, TH, "fall")
    (d_rise,) = _cross(plan.d, TH, "rise")
    assert _cross(plan.d, TH, "fall").size == 0 and plan.d[0][1] == 0.0
    assert before[-1][1] == 0.0 and e1_fall < d_rise
    assert plan.d[-1][0] < plan.t_ready and plan.t_first >= e1 + waves.QUIET_S
    assert plan.clear is None


def test_clk_low_preamble_raises_d_while_clk_stays_high():
    plan = pulse.pulse_plan("clk_low", 0.5e-9, 900 * PS, LOAD, TH)
    before = [p for p in plan.clk if p[0] < plan.t_ready]
    (e1,) = _cross(before, TH, "rise")
    assert _cross(before, TH, "fall").size == 0 and before[-1][1] == TH.vdd
    (d_rise,) = _cross(plan.d, TH, "rise")
    assert d_rise > _e1_end() + waves.capture_settle_s(LOAD)
    assert plan.d[-1][0] < plan.t_ready and plan.t_first >= e1 + waves.QUIET_S
    assert plan.clk[-1][1] == TH.vdd  # CLK stays high after the pulse's rise


def test_clear_low_preamble_captures_one_and_leaves_clk_low():
    plan = pulse.pulse_plan("clear_low", 0.5e-9, 900 * PS, LOAD, TH)
    assert all(v == TH.vdd for _, v in plan.d) and plan.d[-1][0] > plan.tstop
    (e1,), (_,) = _cross(plan.clk, TH, "rise"), _cross(plan.clk, TH, "fall")
    assert plan.clk[-1][0] < plan.t_ready and plan.clk[-1][1] == 0.0
    assert plan.clear[0] == (0.0, TH.vdd) and plan.clear[1] == (plan.t_ready, TH.vdd)
    assert plan.t_first >= e1 + waves.QUIET_S


# readout on synthetic waveforms

def _wave_of(t, points):
    x, y = np.array(points).T
    return np.interp(t, x, y)


def _waves(plan, q_points, extra=()):
    corners = [p[0] for p in plan.clk + plan.d + (plan.clear or [])]
    t = np.union1d(np.linspace(0.0, plan.tstop, 20001), [c for c in corners + list(extra) if c <= plan.tstop])
    w = {"time": t, "v(clk)": _wave_of(t, plan.clk), "v(d)": _wave_of(t, plan.d), "v(q)": _wave_of(t, q_points)}
    if plan.clear is not None:
        w["v(reset_b)"] = _wave_of(t, plan.clear)
    return w


def _q_toggle(plan, at_s, end_v, start_v=None, swing_s=60 * PS):
    """Q from its starting rail, crossing 50% of VDD at `at_s` on a straight line towards end_v."""
    start = (TH.vdd if PULSE_KINDS[plan.kind].start_q_high else 0.0) if start_v is None else start_v
    half = 0.5 * TH.vdd
    if (start - half) * (end_v - half) >= 0:  # no 50% crossing: settle over the same swing
        return [(0.0, start), (at_s, start), (at_s + swing_s, end_v), (plan.tstop + 1e-9, end_v)]
    t0 = at_s - swing_s * (half - start) / (end_v - start)
    return [(0.0, start), (t0, start), (t0 + swing_s, end_v), (plan.tstop + 1e-9, end_v)]


def _timed_edge(plan):
    return (plan.t_first, plan.t_second)[PULSE_KINDS[plan.kind].timed_edge]


def _good_end(kind):
    return TH.vdd if PULSE_KINDS[kind].end_q_high else 0.0


@pytest.mark.parametrize("kind", KINDS)
def test_the_delay_runs_from_the_edge_that_moves_q(kind):
    plan = pulse.pulse_plan(kind, 0.01e-9, 150 * PS, LOAD, TH)
    q = _q_toggle(plan, _timed_edge(plan) + 170 * PS, _good_end(kind))
    got = measure_pulse(_waves(plan, q, [_timed_edge(plan) + 170 * PS]), plan, TH, _names(kind))
    assert got["outcome"] == "captured"
    assert got[PULSE_KINDS[kind].delay_key] == pytest.approx(170 * PS, abs=0.01 * PS)
    assert got["width_s"] == pytest.approx(150 * PS, abs=1 * FS)
    assert pulse_pass(got, kind, 170 * PS)


# Q's end just inside and just outside the 10% band of each rail: (end, outcome)
_ENDS = {
    True: [(TH.vdd - BAND + EPS_V, "captured"), (TH.vdd - BAND - EPS_V, "unsettled"),
           (BAND - EPS_V, "not_captured"), (BAND + EPS_V, "unsettled")],
    False: [(BAND - EPS_V, "captured"), (BAND + EPS_V, "unsettled"),
            (TH.vdd - BAND + EPS_V, "not_captured"), (TH.vdd - BAND - EPS_V, "unsettled")],
}


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("case", range(4))
def test_q_end_just_inside_and_outside_ten_percent_of_each_rail(kind, case):
    end_v, outcome = _ENDS[PULSE_KINDS[kind].end_q_high][case]
    plan = pulse.pulse_plan(kind, 0.01e-9, 150 * PS, LOAD, TH)
    got = measure_pulse(_waves(plan, _q_toggle(plan, _timed_edge(plan) + 170 * PS, end_v)), plan, TH,
                        _names(kind))
    assert got["outcome"] == outcome
    assert got["q_end_v"] == pytest.approx(end_v, abs=1e-9)
    assert (PULSE_KINDS[kind].delay_key in got) == (outcome == "captured")
    assert pulse_pass(got, kind, 170 * PS) == (outcome == "captured")


@pytest.mark.parametrize("kind", CLOCK_KINDS)
@pytest.mark.parametrize("factor,ok", [(1.0999, True), (1.1001, False)])
def test_pushout_just_under_and_just_past_ten_percent(kind, factor, ok):
    ref = 170 * PS
    plan = pulse.pulse_plan(kind, 0.01e-9, 150 * PS, LOAD, TH)
    at = _timed_edge(plan) + factor * ref
    got = measure_pulse(_waves(plan, _q_toggle(plan, at, _good_end(kind)), [at]), plan, TH, _names(kind))
    assert got["clk_q_s"] == pytest.approx(factor * ref, abs=1 * FS)
    assert pulse_pass(got, kind, ref) is ok
    assert pulse_pass(got, kind, ref, degrade_pct=5.0) is False


def _q_twice(plan, first_s, second_s, dip_v):
    """Q rises through 50% at first_s, falls back to dip_v and rises again, through 50% at second_s
    where dip_v lies below it."""
    e = _timed_edge(plan)
    rise_s = 20 * PS  # 0 to VDD
    start = e + second_s - (0.9 - dip_v) / 1.8 * rise_s
    return [(0.0, 0.0), (e + first_s - rise_s / 2, 0.0), (e + first_s + rise_s / 2, 1.8),
            (e + first_s + 15 * PS, 1.8), (e + first_s + 25 * PS, dip_v), (start, dip_v),
            (start + (1.8 - dip_v) / 1.8 * rise_s, 1.8), (plan.tstop + 1e-9, 1.8)]


@pytest.mark.parametrize("kind", ("clk_high", "clk_low"))  # Q rises in _q_twice
@pytest.mark.parametrize("dip_v,clk_q_ps", [(0.5, 200.0), (1.2, 150.0)])
def test_clk_q_runs_to_q_last_crossing_of_fifty_percent(kind, dip_v, clk_q_ps):
    # an early crossing within the pushout and a late one past it: the later one counts; a dip that
    # stays above 50% is no crossing
    plan = pulse.pulse_plan(kind, 0.01e-9, 150 * PS, LOAD, TH)
    got = measure_pulse(_waves(plan, _q_twice(plan, 150 * PS, 200 * PS, dip_v)), plan, TH, _names(kind))
    assert got["clk_q_s"] == pytest.approx(clk_q_ps * PS, abs=0.01 * PS)
    assert pulse_pass(got, kind, 170 * PS) is (clk_q_ps < 187.0)


def _clear_q(plan, points_after):
    e = plan.t_first
    return [(0.0, 1.8), (e + 100 * PS, 1.8)] + [(e + t, v) for t, v in points_after] + [(plan.tstop + 1e-9, 0.0)]


@pytest.mark.parametrize("after,still", [
    ([(160 * PS, 0.0), (300 * PS, 0.0), (320 * PS, 0.5), (340 * PS, 0.0)], 0),  # leaves the band once in
    ([(160 * PS, 0.5), (200 * PS, 1.0), (260 * PS, 0.0)], 1),  # a dip before it enters counts not
    ([(160 * PS, 0.0), (300 * PS, 0.0), (320 * PS, BAND - EPS_V), (340 * PS, 0.0)], 1),  # within the band
])
def test_clear_q_must_stay_in_the_low_band_once_in(after, still):
    plan = pulse.pulse_plan("clear_low", 0.01e-9, 250 * PS, LOAD, TH)
    extra = [plan.t_first + t for t, _ in after]
    got = measure_pulse(_waves(plan, _clear_q(plan, after), extra), plan, TH, _names("clear_low"))
    assert got["outcome"] == "captured" and got["still"] == still
    assert pulse_pass(got, "clear_low") is bool(still)


# garbled waveforms

def _good(kind="clk_high"):
    plan = pulse.pulse_plan(kind, 0.01e-9, 150 * PS, LOAD, TH)
    return plan, _waves(plan, _q_toggle(plan, _timed_edge(plan) + 170 * PS, _good_end(kind)))


@pytest.mark.parametrize("kind,vector", [(k, v) for k in KINDS for v in ("time",) + _names(k) if v is not None])
def test_a_missing_or_nan_waveform_raises(kind, vector):
    plan, w = _good(kind)
    bad = {k: v for k, v in w.items() if k != vector}
    with pytest.raises(MeasureError, match="no waveform|no time"):
        measure_pulse(bad, plan, TH, _names(kind))
    nan = dict(w)
    nan[vector] = w[vector].copy()
    nan[vector][len(w["time"]) // 2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure_pulse(nan, plan, TH, _names(kind))


def test_time_that_does_not_increase_raises():
    plan, w = _good()
    t = w["time"].copy()
    t[[100, 101]] = t[[101, 100]]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        measure_pulse(dict(w, time=t), plan, TH, _names("clk_high"))


def test_unequal_lengths_and_a_short_run_raise():
    plan, w = _good()
    with pytest.raises(MeasureError, match="differ in length"):
        measure_pulse(dict(w, **{"v(q)": w["v(q)"][:-1]}), plan, TH, _names("clk_high"))
    keep = w["time"] < plan.tstop - 10 * PS
    with pytest.raises(MeasureError, match="not the window"):
        measure_pulse({k: v[keep] for k, v in w.items()}, plan, TH, _names("clk_high"))


@pytest.mark.parametrize("kind", KINDS)
def test_a_pulsed_pin_without_both_crossings_raises(kind):
    plan, w = _good(kind)
    pin = "v(reset_b)" if kind == "clear_low" else "v(clk)"
    stuck = w[pin].copy()
    stuck[w["time"] > plan.t_second] = w[pin][np.searchsorted(w["time"], plan.t_second) - 1]
    with pytest.raises(MeasureError, match="no pulse"):
        measure_pulse(dict(w, **{pin: stuck}), plan, TH, _names(kind))
    flat = np.full_like(w[pin], w[pin][0])
    with pytest.raises(MeasureError, match="no pulse"):
        measure_pulse(dict(w, **{pin: flat}), plan, TH, _names(kind))


def test_a_second_pulse_raises():
    plan, w = _good()
    twice = w["v(clk)"] + _wave_of(w["time"], [(0, 0), (plan.t_second + 200 * PS, 0), (plan.t_second + 210 * PS, 1.8),
                                               (plan.t_second + 300 * PS, 1.8), (plan.t_second + 310 * PS, 0),
                                               (1, 0)])
    with pytest.raises(MeasureError, match="no pulse"):
        measure_pulse(dict(w, **{"v(clk)": twice}), plan, TH, _names("clk_high"))


@pytest.mark.parametrize("kind,pin", [("clk_high", "v(d)"), ("clear_low", "v(clk)"), ("clear_low", "v(d)")])
def test_another_input_moving_in_the_window_raises(kind, pin):
    plan, w = _good(kind)
    start = w[pin][-1]
    moved = _wave_of(w["time"], [(0, start), (plan.t_second + 50 * PS, start),
                                 (plan.t_second + 60 * PS, 1.8 - start), (1, 1.8 - start)])
    with pytest.raises(MeasureError, match="crosses its input threshold"):
        measure_pulse(dict(w, **{pin: moved}), plan, TH, _names(kind))


@pytest.mark.parametrize("kind", KINDS)
def test_q_off_its_starting_rail_before_the_pulse_raises(kind):
    plan, w = _good(kind)
    start = 1.8 if PULSE_KINDS[kind].start_q_high else 0.0
    off = start + (-0.02 if start else 0.02)
    q = _q_toggle(plan, _timed_edge(plan) + 170 * PS, _good_end(kind), start_v=off)
    with pytest.raises(MeasureError, match="starting rail"):
        measure_pulse(_waves(plan, q), plan, TH, _names(kind))


def test_clear_low_without_a_clear_vector_raises():
    plan, w = _good("clear_low")
    with pytest.raises(MeasureError, match="names none"):
        measure_pulse(w, plan, TH, ("v(clk)", "v(d)", None, "v(q)"))


# pass criterion

@pytest.mark.parametrize("kind", KINDS)
def test_an_unsettled_q_fails_and_a_garbled_reading_raises(kind):
    assert pulse_pass({"outcome": "unsettled"}, kind, 170 * PS) is False
    assert pulse_pass({"outcome": "not_captured", "still": 0}, kind, 170 * PS) is False
    with pytest.raises(MeasureError):
        pulse_pass({"outcome": "maybe", "still": 1}, kind, 170 * PS)


def test_a_captured_clock_reading_without_clk_q_or_ref_raises():
    with pytest.raises(MeasureError):
        pulse_pass({"outcome": "captured"}, "clk_high", 170 * PS)
    with pytest.raises(MeasureError):
        pulse_pass({"outcome": "captured", "clk_q_s": 170 * PS}, "clk_low", None)
    with pytest.raises(MeasureError):
        pulse_pass({"outcome": "captured"}, "clear_low")


# the search over a probe callable

W_MIN = pulse.min_width_s("clk_high", 0.01e-9, TH)
REF = 170 * PS


def _model(kind, edge_s, *, push_ps2=0.0, unsettled_s=0.0, width_off_s=0.0, calls=None):
    """Readings of a flop whose pulse passes from edge_s on: narrower pulses up to unsettled_s below
    the edge end unsettled, the rest not captured; clk-Q grows by push_ps2 ps^2 / (w - w_min)."""
    spec = PULSE_KINDS[kind]

    def probe(w):
        if calls is not None:
            calls.append(w)
        out = {"width_s": w + width_off_s}
        if w >= edge_s:
            out.update(outcome="captured", q_end_v=_good_end(kind), still=1)
            push = push_ps2 * PS * PS / (w - W_MIN) if w > W_MIN else (10 * REF if push_ps2 else 0.0)
            out[spec.delay_key] = REF + push
        elif w >= edge_s - unsettled_s:
            out.update(outcome="unsettled", q_end_v=0.9, still=0)
        else:
            out.update(outcome="not_captured", q_end_v=1.8 - _good_end(kind), still=0)
        return out
    return probe


@pytest.mark.parametrize("kind", KINDS)
def test_search_bisects_to_the_passing_end_within_a_tenth_of_a_ps(kind):
    edge = 83.21234 * PS
    calls = []
    r = pulse.search_width(_model(kind, edge, calls=calls), kind, W_MIN, degrade_pct=10.0)
    assert r.fail_width_s < edge <= r.value_s
    assert r.value_s - r.fail_width_s <= 0.1 * PS
    assert not r.ramp_limited and r.w_min_s == W_MIN
    assert calls[:2] == [W_MIN + pulse.WIDE_EXTRA_S, W_MIN]
    assert r.probes == len(calls) == 2 + bisection_count(pulse.WIDE_EXTRA_S, 0.1 * PS, 40)
    assert r.clk_q_ref_s == (REF if kind in CLOCK_KINDS else None)
    assert [row.passed for row in r.rows if row.width_s == r.value_s] == [True]


@pytest.mark.parametrize("kind", CLOCK_KINDS)
def test_search_finds_the_pushout_edge(kind):
    # captured at every width; clk-Q = REF + push / (w - w_min) reaches 1.1 times its wide pulse's
    push = 17.0 * 40.0 * PS * PS
    r = pulse.search_width(_model(kind, W_MIN, push_ps2=17.0 * 40.0), kind, W_MIN, degrade_pct=10.0)
    ref = REF + push / pulse.WIDE_EXTRA_S
    edge = W_MIN + push / (1.1 * ref - REF)
    assert r.fail_width_s < edge <= r.value_s and r.value_s - r.fail_width_s <= 0.1 * PS
    assert r.clk_q_ref_s == pytest.approx(ref, rel=1e-12)
    assert all(row.outcome == "captured" for row in r.rows)


def test_unsettled_probes_count_as_failing():
    edge = 95.0 * PS
    r = pulse.search_width(_model("clk_high", edge, unsettled_s=20 * PS), "clk_high", W_MIN, degrade_pct=10.0)
    assert r.fail_width_s < edge <= r.value_s
    assert any(row.outcome == "unsettled" and not row.passed for row in r.rows)


@pytest.mark.parametrize("kind", KINDS)
def test_a_passing_w_min_is_the_answer_and_ramp_limited(kind):
    r = pulse.search_width(_model(kind, W_MIN), kind, W_MIN, degrade_pct=10.0)
    assert r.ramp_limited and r.value_s == W_MIN and r.fail_width_s is None and r.probes == 2


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("unsettled", [0.0, 1.0])
def test_a_failing_wide_pulse_raises_with_no_default(kind, unsettled):
    wide = W_MIN + pulse.WIDE_EXTRA_S
    probe = _model(kind, wide + 1 * PS, unsettled_s=unsettled)
    with pytest.raises(MeasureError, match="wide pulse"):
        pulse.search_width(probe, kind, W_MIN, degrade_pct=10.0)


def test_a_wide_clear_pulse_whose_q_does_not_stay_cleared_raises():
    def probe(w):
        return {"width_s": w, "outcome": "captured", "q_end_v": 0.0, "clear_q_s": 200 * PS, "still": 0}
    with pytest.raises(MeasureError, match="wide pulse"):
        pulse.search_width(probe, "clear_low", W_MIN, degrade_pct=10.0)


def test_a_pulse_measured_off_its_planned_width_raises():
    with pytest.raises(MeasureError, match="measures"):
        pulse.search_width(_model("clk_high", 90 * PS, width_off_s=0.02 * PS), "clk_high", W_MIN,
                           degrade_pct=10.0)


def test_a_failed_probe_stops_the_search():
    good = _model("clk_low", 90 * PS)

    def probe(w):
        if w < 1e-9 and w != W_MIN:
            raise MeasureError("ngspice stopped")
        return good(w)
    with pytest.raises(MeasureError, match="ngspice stopped"):
        pulse.search_width(probe, "clk_low", W_MIN, degrade_pct=10.0)


# the step through a context

def _pwl(commands, name):
    for line in commands:
        m = re.fullmatch(rf"alter @v{name}\[pwl\] = \[ (.*) \]", line)
        if m:
            x = np.array(m.group(1).split(), dtype=float)
            return list(zip(x[0::2], x[1::2]))
    return None


class FakeContext:
    """A context whose run makes the waveforms from the commands' PWLs and a Q that toggles
    180 ps after the timed edge when the pulse is at least edge_s wide."""

    def __init__(self, cell_name, edge_s=120 * PS):
        self.cell = cells.get(cell_name)
        self.th = TH
        self.edge_s = edge_s
        self.calls = []

    def run(self, session, cache, commands, vectors, measure, *, readout, tested):
        self.calls.append((commands, vectors, readout))
        tmax, tstop = (float(x) for x in re.fullmatch(r"tran (\S+) (\S+) 0 \S+", commands[-1]).groups())
        t = np.linspace(0.0, tstop, 40001)
        w = {"time": t}
        for v in vectors[:-1]:
            w[v] = _wave_of(t, _pwl(commands, v[2:-1]))
        clear = "v(reset_b)" in vectors
        pulsed = w["v(reset_b)" if clear else "v(clk)"]
        late = t > 1.5e-9
        rises = crossing_times(t[late], pulsed[late], 0.9, "rise")
        falls = crossing_times(t[late], pulsed[late], 0.9, "fall")
        edges = sorted([*rises, *falls])
        start = 1.8 if clear else 0.0
        q = np.full_like(t, start)
        if edges[1] - edges[0] >= self.edge_s:
            at = (edges[0] if clear or rises[0] < falls[0] else edges[1]) + 180 * PS
            q = _wave_of(t, [(0, start), (at - 20 * PS, start), (at + 20 * PS, 1.8 - start), (1, 1.8 - start)])
        w[vectors[-1]] = q
        return measure(w)


def test_probe_commands_run_every_source_the_load_and_tran():
    ctx = FakeContext(DFX)
    got = pulse.pulse_probe(ctx, None, None, "clk_high", 0.01e-9, 150 * PS, LOAD)
    commands, vectors, readout = ctx.calls[0]
    assert commands[0] == snapshot.idle_commands()[0] and len(commands) == 5
    assert [c.split("[")[0] for c in commands[1:3]] == ["alter @vclk", "alter @vd"]
    assert commands[3] == f"alter cload_q = {LOAD:.6e}" and commands[4].startswith("tran 2.000e-12 ")
    assert vectors == ["v(clk)", "v(d)", "v(q)"]
    plan = pulse.pulse_plan("clk_high", 0.01e-9, 150 * PS, LOAD, TH)
    assert readout.startswith("measure_pulse ") and repr(plan) in readout
    assert pulse.readout_digest() in readout
    assert pulse.readout_digest() == sources_digest(
        [Path(pulse.__file__).parents[1] / "measure" / "pulse.py"])
    assert got["outcome"] == "captured" and got["clk_q_s"] == pytest.approx(180 * PS, abs=0.1 * PS)


def test_clock_pulses_of_dfrtp_4_hold_reset_b_released():
    ctx = FakeContext(DFR)
    got = pulse.pulse_probe(ctx, None, None, "clk_low", 0.01e-9, 150 * PS, LOAD)
    commands, vectors, _ = ctx.calls[0]
    assert commands[1] == "alter @vreset_b[pwl] = [ 0.0000000000e+00 1.8 1.0000000000e+00 1.8 ]"
    assert vectors == ["v(clk)", "v(d)", "v(q)"]
    assert got["outcome"] == "captured"


def test_clear_pulse_of_dfrtp_4_pulses_reset_b_with_d_high():
    ctx = FakeContext(DFR)
    got = pulse.pulse_probe(ctx, None, None, "clear_low", 0.01e-9, 150 * PS, LOAD)
    commands, vectors, _ = ctx.calls[0]
    assert len(commands) == 6 and vectors == ["v(clk)", "v(d)", "v(reset_b)", "v(q)"]
    assert all(v == 1.8 for _, v in _pwl(commands, "d"))
    assert len(_pwl(commands, "reset_b")) == 5
    assert got["outcome"] == "captured" and got["still"] == 1


def test_a_cell_without_a_clear_or_of_another_state_group_raises():
    with pytest.raises(MeasureError, match="not one active-low input"):
        pulse.pulse_probe(FakeContext(DFX), None, None, "clear_low", 0.01e-9, 150 * PS, LOAD)
    with pytest.raises(MeasureError, match="no min_pulse_width probe for a combinational cell"):
        pulse.pulse_probe(FakeContext("sky130_fd_sc_hd__mux2i_1"), None, None, "clk_high", 0.01e-9, 150 * PS,
                          LOAD)


@pytest.mark.parametrize("cell,kind", [(DFX, "clk_high"), (DFX, "clk_low"), (DFR, "clear_low")])
def test_min_pulse_width_through_the_context(cell, kind):
    ctx = FakeContext(cell, edge_s=97.3 * PS)
    r = pulse.min_pulse_width(ctx, None, None, kind, 0.01e-9, LOAD)
    assert r.fail_width_s < 97.3 * PS <= r.value_s and r.value_s - r.fail_width_s <= 0.1 * PS
    assert r.probes == len(ctx.calls) and not r.ramp_limited
    assert r.clk_q_ref_s == (pytest.approx(180 * PS, abs=0.2 * PS) if kind != "clear_low" else None)


@pytest.mark.parametrize("kind", ["clk_high_q_fall", "clk_low_q_fall"])
def test_q_fall_preambles_capture_one_and_then_lower_d(kind):
    plan = pulse.pulse_plan(kind, 0.5e-9, 900 * PS, LOAD, TH)
    assert plan.d[0][1] == TH.vdd and _cross(plan.d, TH, "rise").size == 0
    (d_fall,) = _cross(plan.d, TH, "fall")
    assert d_fall < plan.t_ready and plan.d[-1][0] < plan.t_ready
    assert PULSE_KINDS[kind].start_q_high and not PULSE_KINDS[kind].end_q_high
