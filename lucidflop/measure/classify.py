"""Probe outcome from the waveform's end, and the pass criteria of each state group.

Architecture section 2 and design review R4: ff (setup, hold, recovery) passes on capture with clk-Q
within violation_delay_degrade_pct of its reference; "Q still" cases (hold of the old value, removal)
pass when Q stays at its rail; a latch passes on D-Q pushout and the value held after GATE closes; a
clock gate passes on GCLK's rise pushout, a full-swing pulse and a fall that follows CLK's fall.
Unsettled output is an error, never a pass or a fail.
"""

import numpy as np

from lucidflop.measure import _checks
from lucidflop.measure.errors import MeasureError

OUTCOMES = ("captured", "not_captured", "unsettled")


def classify(v_end, vdd, expect_high, settle_pct=10.0) -> str:
    """'captured' if v_end is within settle_pct of the expected rail, 'not_captured' if within it of
    the other rail, else 'unsettled'."""
    end = _checks.number("v_end", v_end)
    vdd_v = _checks.positive("vdd", vdd)
    want_high = _checks.flag("expect_high", expect_high)
    r = _checks.rail(end, vdd_v, _checks.settle_fraction(settle_pct))
    if r == "unsettled":
        return "unsettled"
    return "captured" if (r == "high") == want_high else "not_captured"


def pushout_limit(ref, degrade_pct=10.0) -> float:
    """The largest passing delay: ref * (1 + degrade_pct / 100), evaluated in that order."""
    r = _checks.positive("reference delay", ref)
    pct = _checks.number("degrade_pct", degrade_pct)
    if pct < 0.0:
        raise MeasureError(f"degrade_pct must be >= 0, got {pct!r}")
    return r * (1.0 + pct / 100.0)


def ff_pass(outcome, clk_q, clk_q_ref, degrade_pct=10.0) -> bool:
    """Flip-flop criterion: captured and clk_q <= clk_q_ref * (1 + degrade_pct / 100).

    'not_captured' fails whatever clk_q is (it may be None: Q made no crossing); 'unsettled' raises.
    """
    limit = pushout_limit(clk_q_ref, degrade_pct)
    if outcome == "unsettled":
        raise MeasureError("output unsettled at the end of the window: neither a pass nor a fail")
    if outcome == "not_captured":
        return False
    if outcome != "captured":
        raise MeasureError(f"outcome must be one of {OUTCOMES}, got {outcome!r}")
    return _checks.number("clk_q", clk_q) <= limit


def still_pass(t, v, vdd, expect_high, t_from, t_to, settle_pct=10.0) -> bool:
    """"Q still" criterion: Q within settle_pct of its expected rail over [t_from, t_to] and at the end.

    The window is judged on every sample inside it and on the interpolated values at its two ends.
    An end within the band of neither rail raises MeasureError (unsettled); an end at the other rail,
    or a window excursion out of the band, fails.
    """
    ta, va = _checks.wave(t, v)
    vdd_v = _checks.positive("vdd", vdd)
    want_high = _checks.flag("expect_high", expect_high)
    frac = _checks.settle_fraction(settle_pct)
    a, b = _checks.window(ta, t_from, t_to)
    end_rail = _checks.rail(float(va[-1]), vdd_v, frac)
    if end_rail == "unsettled":
        raise MeasureError(
            f"output unsettled: ends at {va[-1]:.6g} V, not within {settle_pct:g}% of 0 V or {vdd_v:g} V"
        )
    inside = va[(ta >= a) & (ta <= b)]
    seen = np.concatenate([inside, np.interp([a, b], ta, va)])
    rail_v = vdd_v if want_high else 0.0
    in_band = bool(np.all(np.abs(seen - rail_v) <= frac * vdd_v))
    return in_band and end_rail == ("high" if want_high else "low")


def latch_pass(d_q, d_q_ref, held_after_close, degrade_pct=10.0) -> bool:
    """Latch criterion: d_q <= d_q_ref * (1 + degrade_pct / 100) and the new value held after GATE closes.

    d_q_ref is D-Q on the transparent plateau. Call it for a probe whose Q took the new value; one whose
    Q did not fails before (classify says 'not_captured').
    """
    limit = pushout_limit(d_q_ref, degrade_pct)
    held = _checks.flag("held_after_close", held_after_close)
    return held and _checks.number("d_q", d_q) <= limit


def clock_gate_pass(gclk_rise_delay, gclk_rise_ref, full_swing_pulse, fall_follows_clk,
                    degrade_pct=10.0) -> bool:
    """Clock-gate criterion: GCLK's rise delay within the pushout, a full-swing pulse, and a fall that
    follows CLK's fall. A runt pulse fails even when its rise delay is at the reference."""
    limit = pushout_limit(gclk_rise_ref, degrade_pct)
    full = _checks.flag("full_swing_pulse", full_swing_pulse)
    follows = _checks.flag("fall_follows_clk", fall_follows_clk)
    return full and follows and _checks.number("gclk_rise_delay", gclk_rise_delay) <= limit


def full_swing_pulse(t, v, vdd, t_from, t_to, settle_pct=10.0) -> bool:
    """True when, within [t_from, t_to], v starts within settle_pct of 0 V, reaches within it of VDD,
    and returns within it of 0 V after that (a full-swing high pulse); a runt pulse gives False."""
    ta, va = _checks.wave(t, v)
    vdd_v = _checks.positive("vdd", vdd)
    frac = _checks.settle_fraction(settle_pct)
    a, b = _checks.window(ta, t_from, t_to)
    keep = (ta > a) & (ta < b)
    vw = np.concatenate([[np.interp(a, ta, va)], va[keep], [np.interp(b, ta, va)]])
    band = frac * vdd_v
    if vw[0] > band:
        return False
    high = np.flatnonzero(vw >= vdd_v - band)
    if high.size == 0:
        return False
    return bool(np.any(vw[high[0]:] <= band))
