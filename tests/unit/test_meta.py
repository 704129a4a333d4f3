"""Metastability fit on synthetic tails: tail timing, tau, T0, MTBF and the tail's offsets."""

import math

import numpy as np
import pytest

from lucidflop.measure import MeasureError, Thresholds, t_last50
from lucidflop.measure.meta import (
    MIN_TAIL_POINTS, RESIDUAL_LIMIT, excursion_v, fit_side, mtbf_s, resolution_exponent, t0, tail_offsets,
    tail_time,
)

PS = 1e-12
NS = 1e-9
VDD = 1.8
TH = Thresholds(vdd=VDD)
TAU = 45 * PS
T0_SIDE = 3 * PS
TAIL_REF = 190 * PS
DELTA0 = -30 * PS


def a_of(tail_ref_s, t0_s, tau_s=TAU):
    # clk_q = tail_ref + t_r and |delta - delta0| = T0 exp(-t_r / tau) give a = tail_ref + tau ln(T0 / 1 s)
    return tail_ref_s + tau_s * math.log(t0_s)


def knee_clk_q(distance_s, tail_ref_s=TAIL_REF):
    # log-linear deep in the tail, bending to tail_ref at far offsets
    return tail_ref_s + TAU * np.log1p(T0_SIDE / np.asarray(distance_s))


def one_line(excinfo):
    return "\n" not in str(excinfo.value)


# timing a point

def sag(depth_v, width_s=100 * PS, centre_s=1 * NS):
    t = np.arange(0.0, 2 * NS, 0.5 * PS)
    return t, VDD - depth_v * np.exp(-(((t - centre_s) / width_s) ** 2))


def test_sag_inside_band_has_no_excursion():
    t, v = sag(0.17)
    assert tail_time(t, v, TH, after=0.5 * NS) is None
    assert excursion_v(t, v, TH, after=0.5 * NS) == pytest.approx(0.17, abs=1e-6)


@pytest.mark.parametrize("depth_v, z", [(0.20, 0.324593), (1.0, 1.309503)])
def test_sag_past_band_timed_at_its_end(depth_v, z):
    # back through 1.62 V where depth * exp(-z^2) = 0.18 V, z = sqrt(ln(depth / 0.18))
    t, v = sag(depth_v)
    assert tail_time(t, v, TH, after=0.5 * NS) == pytest.approx(1 * NS + z * 100 * PS, abs=0.01 * PS)
    assert excursion_v(t, v, TH, after=0.5 * NS) == pytest.approx(depth_v, abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_toggle_timed_at_ninety_percent(rising):
    # 0 to 1.8 V over 100 ps from 300 ps: 90% of the swing at 390 ps
    t = np.arange(0.0, 1 * NS, 1 * PS)
    ramp = np.clip((t - 300 * PS) / (100 * PS), 0.0, 1.0) * VDD
    v = ramp if rising else VDD - ramp
    assert tail_time(t, v, TH, after=100 * PS) == pytest.approx(390 * PS, abs=1e-3 * PS)


def test_unsettled_end_fails():
    t = np.arange(0.0, 1 * NS, 1 * PS)
    with pytest.raises(MeasureError, match="unsettled") as excinfo:
        tail_time(t, np.full(t.size, 0.9), TH, after=100 * PS)
    assert one_line(excinfo)


# fitting a side

def test_noisy_tail_recovers_tau():
    offsets = tail_offsets(DELTA0, +1, TAIL_REF, TAU, a_of(TAIL_REF, T0_SIDE))
    rng = np.random.default_rng(20240611)
    clk_q = a_of(TAIL_REF, T0_SIDE) - TAU * np.log(offsets - DELTA0) + rng.normal(0.0, 0.5 * PS, offsets.size)
    fit = fit_side(offsets, clk_q, DELTA0)
    assert fit.points == 9
    assert fit.tau_s == pytest.approx(TAU, rel=0.01)
    assert fit.residual < RESIDUAL_LIMIT
    assert fit.clk_q_min_s == pytest.approx(TAIL_REF + 4 * TAU, abs=2 * PS)
    assert fit.span_tau == pytest.approx(8.0, abs=0.1)


def test_too_few_points_fail():
    # the four capture-side crossings of dfxtp_1 (tt, plain), 50%-timed
    offsets = DELTA0 + np.array([1e-12, 1e-14, 1e-16, 1e-18])
    clk_q = np.array([240, 444, 650, 859]) * PS
    with pytest.raises(MeasureError, match=f"4 tail points, at least {MIN_TAIL_POINTS}") as excinfo:
        fit_side(offsets, clk_q, DELTA0)
    assert one_line(excinfo)

    # with four allowed: tau 44.8 ps and T0 3.0 ps at a 190 ps reference
    fit = fit_side(offsets, clk_q, DELTA0, min_points=4)
    assert fit.tau_s == pytest.approx(44.80 * PS, abs=0.01 * PS)
    assert t0([fit], 190 * PS, fit.tau_s).t0_s == pytest.approx(2.97 * PS, abs=0.01 * PS)


def test_knee_fitted_from_four_tau():
    estimate = a_of(TAIL_REF, T0_SIDE)
    offsets = tail_offsets(DELTA0, +1, TAIL_REF, TAU, estimate)
    fit = fit_side(offsets, knee_clk_q(offsets - DELTA0), DELTA0)
    assert fit.tau_s == pytest.approx(TAU, rel=0.01)
    assert fit.last3_tau_s == pytest.approx(TAU, rel=0.001)

    # from tail_ref + 2 tau the bend pulls tau more than 1% short
    distance = T0_SIDE * np.exp(-np.linspace(2.0, 10.0, 9))
    shallow = fit_side(DELTA0 + distance, knee_clk_q(distance), DELTA0)
    assert shallow.tau_s < 0.99 * TAU


# T0

def test_side_without_excursion_adds_nothing():
    capture_offsets = tail_offsets(DELTA0, +1, TAIL_REF, TAU, a_of(TAIL_REF, T0_SIDE))
    capture = fit_side(capture_offsets, knee_clk_q(capture_offsets - DELTA0), DELTA0,
                       excursions_v=np.full(capture_offsets.size, VDD))

    # retaining side: every Q sags 0.17 V and stays in the band
    retain_offsets = tail_offsets(DELTA0, -1, TAIL_REF, TAU, a_of(TAIL_REF, T0_SIDE))
    t, v = sag(0.17)
    times = [tail_time(t, v, TH, after=0.5 * NS) for _ in retain_offsets]
    swings = [excursion_v(t, v, TH, after=0.5 * NS) for _ in retain_offsets]
    retain = fit_side(retain_offsets, times, DELTA0, excursions_v=swings)
    assert not retain.has_tail
    assert retain.excursion_v == pytest.approx(0.17, abs=1e-6)

    both = t0([capture, retain], TAIL_REF, capture.tau_s)
    alone = t0([capture], TAIL_REF, capture.tau_s)
    assert both.t0_s == alone.t0_s
    assert both.terms_s[1] is None
    assert both.t0_s == pytest.approx(T0_SIDE, rel=0.02)
    assert both.error_factor == pytest.approx(8.0, abs=0.1)


def test_output_transition_leaves_t0():
    t_clk = 200 * PS
    t = np.arange(0.0, 1.5 * NS, 0.5 * PS)

    def q(t_mid_s, transition_s):
        width = transition_s / (2 * math.log(9.0))   # logistic, 10-90% = 2 w ln 9
        return VDD / (1.0 + np.exp(-(t - t_mid_s) / width))

    def window(transition_s, ref_rule):
        reference = q(t_clk + 150 * PS, transition_s)
        tail_ref = ref_rule(t, reference) - t_clk
        offsets = tail_offsets(DELTA0, +1, tail_ref, TAU, a_of(tail_ref, T0_SIDE))
        times = [tail_time(t, q(t_clk + 150 * PS + TAU * math.log1p(T0_SIDE / (d - DELTA0)), transition_s),
                           TH, after=t_clk) - t_clk for d in offsets]
        fit = fit_side(offsets, times, DELTA0)
        return t0([fit], tail_ref, fit.tau_s).t0_s

    def band_rule(tw, vw):
        return tail_time(tw, vw, TH, after=t_clk)

    def half_rule(tw, vw):
        return t_last50(tw, vw, TH)

    assert window(60 * PS, band_rule) == pytest.approx(window(30 * PS, band_rule), rel=0.01)

    # a 50% reference under the 90% tail: t_r grows by half the 30 ps change, T0 by exp(15 ps / 45 ps)
    assert window(60 * PS, half_rule) / window(30 * PS, half_rule) == pytest.approx(math.exp(15 / 45), rel=0.01)


# MTBF

def test_mtbf_by_hand():
    # exponent 2 ns / 45 ps = 44.444, e^44.444 = 2.0044e19
    # T0 f_clk f_data = 3e-12 s * 1e8 Hz * 1e7 Hz = 3000 per s
    # MTBF = 2.0044e19 / 3000 = 6.681e15 s, some 212 million years
    assert mtbf_s(2 * NS, 45 * PS, 3 * PS, 100e6, 10e6) == pytest.approx(6.681e15, rel=1e-3)


@pytest.mark.parametrize("tau_m_ps, tau_s_ps, exponent", [
    (45, 60, 4800 / 45 + 4900 / 60),    # 106.667 + 81.667 = 188.333
    (60, 45, 4800 / 60 + 4900 / 45),    # 80 + 108.889 = 188.889
])
def test_exponent_beyond_high_time(tau_m_ps, tau_s_ps, exponent):
    tau_m, tau_s = tau_m_ps * PS, tau_s_ps * PS
    assert resolution_exponent(9.7 * NS, tau_m, tau_s, 4.8 * NS) == pytest.approx(exponent, rel=1e-12)
    assert resolution_exponent(2 * NS, tau_m, tau_s, 4.8 * NS) == pytest.approx(2000 / tau_m_ps, rel=1e-12)
    assert resolution_exponent(4.8 * NS, tau_m, tau_s, 4.8 * NS) == pytest.approx(4800 / tau_m_ps, rel=1e-12)
    assert mtbf_s(9.7 * NS, tau_m, 3 * PS, 100e6, 10e6, tau_s, 4.8 * NS) == pytest.approx(
        math.exp(exponent) / 3000, rel=1e-9)


# garbled input

_T = np.arange(0.0, 1 * NS, 1 * PS)
_OFFSETS = DELTA0 + T0_SIDE * np.exp(-np.arange(4.0, 13.0))
_TIMES = list(a_of(TAIL_REF, T0_SIDE) - TAU * np.log(_OFFSETS - DELTA0))


@pytest.mark.parametrize("call", [
    lambda: fit_side(np.append(_OFFSETS[:-1], np.nan), _TIMES, DELTA0),
    lambda: fit_side(_OFFSETS, _TIMES[:-1] + [float("nan")], DELTA0),
    lambda: fit_side(_OFFSETS[:-1], _TIMES, DELTA0),
    lambda: fit_side(np.append(_OFFSETS[:-1], DELTA0 - PS), _TIMES, DELTA0),
    lambda: fit_side(_OFFSETS, _TIMES, DELTA0, excursions_v=[VDD] * 3),
    lambda: tail_time(_T, _T[:-1], TH, after=0.0),
    lambda: tail_time(_T, np.zeros(_T.size), TH, after=float("nan")),
    lambda: t0([], TAIL_REF, TAU),
    lambda: t0([fit_side(_OFFSETS, _TIMES, DELTA0)], TAIL_REF, float("nan")),
    lambda: mtbf_s(2 * NS, TAU, 3 * PS, 100e6, -10e6),
    lambda: mtbf_s(2 * NS, TAU, 3 * PS, float("nan"), 10e6),
    lambda: mtbf_s(2 * NS, TAU, 3 * PS, 100e6, 10e6, tau_s_s=60 * PS),
    lambda: tail_offsets(DELTA0, 0, TAIL_REF, TAU, a_of(TAIL_REF, T0_SIDE)),
    lambda: tail_offsets(DELTA0, +1, TAIL_REF, TAU, a_of(TAIL_REF, T0_SIDE), start_tau=2.0),
], ids=["nan offset", "nan time", "lengths", "both sides", "excursion lengths", "wave lengths", "nan after",
        "no sides", "nan tau", "negative f_data", "nan f_clk", "tau_s without t_h", "side 0", "shallow start"])
def test_garbled_input_fails_in_one_line(call):
    with pytest.raises(MeasureError) as excinfo:
        call()
    assert one_line(excinfo)
