"""Readouts of a latch and a clock gate: D-Q on the transparent plateau, GCLK's pulse, one-input delays."""

import numpy as np

from lucidflop.measure import _checks
from lucidflop.measure.errors import MeasureError
from lucidflop.measure.readout import (
    READY_PCT, classify, crossing_times, full_swing_pulse, pushout_limit, rail, still_pass, t50_input, t_last50,
    transition,
)
from lucidflop.measure.thresholds import Thresholds


def _waves(w: dict, names) -> tuple[np.ndarray, list[np.ndarray]]:
    if "time" not in w:
        raise MeasureError(f"no time vector; the step holds {', '.join(sorted(w)) or 'none'}")
    t = _checks.array("time", w["time"])
    out = []
    for n in names:
        if n not in w:
            raise MeasureError(f"no waveform {n}; the step holds {', '.join(sorted(w)) or 'none'}")
        try:
            out.append(_checks.wave(t, w[n])[1])
        except MeasureError as exc:
            raise MeasureError(f"{n}: {exc}") from exc
    return t, out


def _window(t: np.ndarray, arrays: list[np.ndarray], t0: float, t1: float):
    if t0 < t[0] or t[-1] < t1 - 1e-15:
        raise MeasureError(f"the waveforms span {t[0]:.6g} s to {t[-1]:.6g} s, not the window {t0:.6g} s to {t1:.6g} s")
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise MeasureError(f"no samples in the window {t0:.6g} s to {t1:.6g} s")
    return t[sel], [a[sel] for a in arrays]


def _ready(v: np.ndarray, t: np.ndarray, t0: float, high: bool, th: Thresholds, what: str) -> None:
    v0 = float(np.interp(t0, t, v))
    if rail(v0, th.vdd, READY_PCT / 100.0) != ("high" if high else "low"):
        raise MeasureError(f"{what} is at {v0:.4g} V before the tested edges, more than {READY_PCT:g}% of VDD off "
                           f"its starting rail: the history has not settled")


def _settle_after(t: np.ndarray, v: np.ndarray, th: Thresholds, end: str) -> float:
    """The time v last leaves the 10% band of the rail it ends at (its first sample where it never did)."""
    band = th.settle_pct / 100.0 * th.vdd
    outside = np.flatnonzero(np.abs(v - (th.vdd if end == "high" else 0.0)) > band)
    return float(t[0]) if outside.size == 0 else float(t[min(outside[-1] + 1, t.size - 1)])


# latch

def measure_latch_probe(w: dict, plan, start_q_high: bool, captured_high: bool, th: Thresholds, names) -> dict:
    """One probe of a latch's D against its enable's fall (or, for the reference, with the enable left
    open): Q's outcome at the window's end and, where Q took the other rail, its D-Q (D's 50% to Q's
    last 50%) and the time from D's 50% to Q's last exit from the 10% band. names: (enable, D, Q)."""
    t, (ven, vd, vq) = _waves(w, names)
    t0 = plan.t_ready - 1e-12
    tw, (ew, dw, qw) = _window(t, [ven, vd, vq], t0, plan.tstop)
    _ready(qw, tw, t0, start_q_high, th, "Q")
    t_d = t50_input(tw, dw, th, plan.edge, after=plan.d_from - 1e-12)
    q_end = float(qw[-1])
    out: dict = {"outcome": classify(q_end, th.vdd, expect_high=captured_high), "q_end_v": q_end}
    if plan.t_rel is not None:
        out["delta_s"] = t50_input(tw, ew, th, "fall", after=plan.rel_from - 1e-12) - t_d
    end = rail(q_end, th.vdd, th.settle_pct / 100.0)
    if end != "unsettled" and (end == "high") != start_q_high:
        out["d_q_s"] = t_last50(tw, qw, th, after=t0) - t_d
        out["q_settle_s"] = _settle_after(tw, qw, th, end) - t_d
    if captured_high == start_q_high:
        out["still"] = int(out["outcome"] != "unsettled" and still_pass(
            tw, qw, th.vdd, start_q_high, float(tw[0]), float(tw[-1]), th.settle_pct))
    return out


def latch_judge(reading: dict, q_moves: bool, d_q_ref_s: float, degrade_pct: float = 10.0) -> tuple[bool, float | None]:
    """(passed, margin in s): a state whose Q takes the new value passes where it holds it at the window's
    end and its D-Q is within the pushout of d_q_ref; one whose Q keeps the old value passes where Q
    stays within 10% of its rail. An unsettled Q fails."""
    outcome = reading.get("outcome")
    if outcome not in ("captured", "not_captured", "unsettled"):
        raise MeasureError(f"outcome must be captured, not_captured or unsettled, got {outcome!r}")
    if outcome != "captured":
        return False, None
    if not q_moves:
        return bool(_checks.count("still", reading.get("still"))), None
    margin = pushout_limit(d_q_ref_s, degrade_pct) - _checks.number("d_q", reading.get("d_q_s"))
    return margin >= 0.0, margin


# clock gate

def measure_gate_probe(w: dict, plan, th: Thresholds, names) -> dict:
    """One probe of a clock gate's enable against the clock's rise: GCLK must be low before the edges;
    'pulse' where it makes a full-swing pulse after CLK's rise (with its rise delay from CLK's 50%),
    'low' where it stays within 10% of 0 V throughout, else 'runt'. names: (clock, enable, gclk)."""
    t, (vclk, ven, vg) = _waves(w, names)
    t0 = plan.t_ready - 1e-12
    tw, (cw, ew, gw) = _window(t, [vclk, ven, vg], t0, plan.tstop)
    _ready(gw, tw, t0, False, th, "GCLK")
    t_clk = t50_input(tw, cw, th, "rise", after=plan.rel_from - 1e-12)
    t_fall = t50_input(tw, cw, th, "fall", after=t_clk)
    t_en = t50_input(tw, ew, th, plan.edge, after=plan.d_from - 1e-12)
    band = th.settle_pct / 100.0 * th.vdd
    low = bool(np.all(np.abs(gw) <= band))
    full = full_swing_pulse(tw, gw, th.vdd, float(tw[0]), float(tw[-1]), th.settle_pct)
    out: dict = {"shape": "low" if low else "pulse" if full else "runt", "delta_s": t_clk - t_en,
                 "gclk_end_v": float(gw[-1])}
    rises = crossing_times(tw, gw, th.output_v("rise"), "rise")
    rises = rises[rises >= t_clk - 1e-15]
    if full and rises.size:
        out["gclk_rise_s"] = float(rises[0]) - t_clk
        # after CLK's fall: GCLK's last exit from the low band
        out["gclk_settle_s"] = _settle_after(tw[tw >= t_fall], gw[tw >= t_fall], th, "low") - t_fall
    return out


def gate_judge(reading: dict, pulse_expected: bool, rise_ref_s: float, degrade_pct: float = 10.0) -> tuple[bool, float | None]:
    """(passed, margin in s): a pulse state passes on a full-swing pulse whose rise is within the pushout
    of its reference, a low state where GCLK stays within 10% of 0 V throughout."""
    shape = reading.get("shape")
    if shape not in ("low", "pulse", "runt"):
        raise MeasureError(f"GCLK's shape must be low, pulse or runt, got {shape!r}")
    if not pulse_expected:
        return shape == "low", None
    if shape != "pulse":
        return False, None
    margin = pushout_limit(rise_ref_s, degrade_pct) - _checks.number("gclk_rise", reading.get("gclk_rise_s"))
    return margin >= 0.0, margin


def gate_outcome(reading: dict, pulse_expected: bool) -> str:
    """captured, not_captured or unsettled in the flop's terms: the expected shape, the other, a runt."""
    shape = reading["shape"]
    if shape == "runt":
        return "unsettled"
    return "captured" if (shape == "pulse") == pulse_expected else "not_captured"


# one-input delays

SENSES = ("positive_unate", "negative_unate")


def measure_arc(w: dict, plan, sense: str, th: Thresholds, names) -> dict:
    """cell_rise, cell_fall, rise_transition, fall_transition (s) of an output whose input rises at
    plan.t_rise and falls at plan.t_fall, every other input held: a positive_unate output follows the
    input, a negative_unate one moves the other way. names: (input, output)."""
    if sense not in SENSES:
        raise MeasureError(f"timing_sense must be one of {', '.join(SENSES)}, got {sense!r}")
    t, (vin, vout) = _waves(w, names)
    out = {}
    for way, t_from, t_to in (("rise", plan.t_ready, plan.t_fall_ready), ("fall", plan.t_fall_ready, plan.tstop)):
        moves = way if sense == "positive_unate" else ("fall" if way == "rise" else "rise")
        tw, (iw, ow) = _window(t, [vin, vout], t_from, t_to)
        if classify(ow[0], th.vdd, expect_high=(moves == "fall")) != "captured":
            raise MeasureError(f"the output is not at its starting rail before the input's {way} ({ow[0]:.4g} V)")
        if classify(ow[-1], th.vdd, expect_high=(moves == "rise")) != "captured":
            raise MeasureError(f"the output did not {moves} after the input's {way} in the window ({ow[-1]:.4g} V)")
        t_in = t50_input(tw, iw, th, way)
        out[f"cell_{moves}_s"] = t_last50(tw, ow, th) - t_in
        out[f"{moves}_transition_s"] = transition(tw, ow, th, moves)
    return out


def measure_follow(w: dict, plan, th: Thresholds, names) -> dict:
    """measure_arc of an output that follows its input: a latch's D with its enable held open, a clock
    gate's CLK with its enable high."""
    return measure_arc(w, plan, "positive_unate", th, names)
