"""Waveform to stored numbers: crossings, classification and the readout of each kind of step.

Everything a cached step stores comes from this module, so the cache key holds its digest alone
(Method, Result cache); fits and statistics on stored numbers live elsewhere.

A crossing of `level` is a passage from strictly one side of it to strictly the other. Samples exactly
at the level are passed through: a waveform that touches the level, or rests on it, and goes back has
not crossed it; one that rests on it and goes on crossed it at the first sample on the level.
"""

import numpy as np

from lucidflop.measure import _checks
from lucidflop.measure.errors import MeasureError
from lucidflop.measure.thresholds import Thresholds

_DIRECTIONS = ("rise", "fall", "either")


# crossings

def crossing_times(t, v, level, direction) -> np.ndarray:
    """Times (ascending) where v crosses `level` in `direction` ('rise', 'fall' or 'either').

    An empty array when there is none; use first_crossing / last_crossing to get an error instead.
    """
    ta, va = _checks.wave(t, v)
    lv = _checks.number("level", level)
    if direction not in _DIRECTIONS:
        raise MeasureError(f"direction must be one of {_DIRECTIONS}, got {direction!r}")
    side = np.sign(va - lv)
    off = np.flatnonzero(side != 0)          # samples strictly above or below the level
    if off.size < 2:
        return np.empty(0)
    s = side[off]
    change = np.flatnonzero(s[:-1] != s[1:])
    j = off[change]                          # last off-level sample before each crossing
    rising = s[change] < 0
    if direction == "rise":
        j = j[rising]
    elif direction == "fall":
        j = j[~rising]
    # v[j] is off the level and v[j + 1] is on it or past it: the segment j..j+1 holds the crossing.
    return ta[j] + (lv - va[j]) * (ta[j + 1] - ta[j]) / (va[j + 1] - va[j])


def _after(ts: np.ndarray, after) -> np.ndarray:
    if after is None:
        return ts
    return ts[ts >= _checks.number("after", after)]


def _describe(t: np.ndarray, v: np.ndarray, level: float, direction: str, after) -> str:
    window = "" if after is None else f" at or after t = {after:.6g} s"
    return (f"no {direction} crossing of {level:.6g} V{window}; the waveform spans "
            f"{v.min():.6g} V to {v.max():.6g} V over t = {t[0]:.6g} s to {t[-1]:.6g} s")


def first_crossing(t, v, level, direction, after=None) -> float:
    """The first crossing of `level` in `direction` at or after `after`; MeasureError if none."""
    ts = _after(crossing_times(t, v, level, direction), after)
    if ts.size == 0:
        ta, va = _checks.wave(t, v)
        raise MeasureError(_describe(ta, va, float(level), direction, after))
    return float(ts[0])


def last_crossing(t, v, level, direction, after=None) -> float:
    """The last crossing of `level` in `direction` at or after `after`; MeasureError if none."""
    ts = _after(crossing_times(t, v, level, direction), after)
    if ts.size == 0:
        ta, va = _checks.wave(t, v)
        raise MeasureError(_describe(ta, va, float(level), direction, after))
    return float(ts[-1])


def final_rail(v, th: Thresholds) -> str:
    """'high' or 'low': the rail the last sample lies within settle_pct of; MeasureError otherwise."""
    va = _checks.array("v", v)
    end = float(va[-1])
    r = rail(end, th.vdd, th.settle_pct / 100.0)
    if r == "unsettled":
        raise MeasureError(
            f"output unsettled: ends at {end:.6g} V, not within {th.settle_pct:g}% of 0 V or "
            f"{th.vdd:g} V"
        )
    return r


def t_last50(t, v, th: Thresholds, after=None) -> float:
    """The output's last crossing of its output threshold towards the rail it ends at.

    A metastable Q may cross the threshold several times before it resolves; the last crossing
    towards the final rail is the one that counts. A plateau below or above the threshold is no
    crossing. MeasureError when the output ends unsettled or never crosses towards its final rail
    (e.g. a one-sided tail that never leaves 0 V).
    """
    ta, va = _checks.wave(t, v)
    direction = "rise" if final_rail(va, th) == "high" else "fall"
    return last_crossing(ta, va, th.output_v(direction), direction, after)


def t50_input(t, v, th: Thresholds, direction, after=None) -> float:
    """An input's first crossing of its input threshold in `direction` at or after `after`."""
    return first_crossing(t, v, th.input_v(direction), direction, after)


def transition(t, v, th: Thresholds, direction, after=None) -> float:
    """Liberty transition (slew) of the last full slew-threshold transit in `direction`.

    A rise transit starts at a rising crossing of the lower slew threshold and ends at the next rising
    crossing of the upper one, with no fall back through the lower one between (a fall transit
    mirrors this). Only transits starting at or after `after` count. The result is the transit time
    divided by slew_derate: Liberty's slew_derate_from_library says a table's transition times times
    the derate give the time between the trip points, so table value = measured / derate (1.0 in the
    shipped header). MeasureError when no full transit exists.
    """
    ta, va = _checks.wave(t, v)
    lower, upper = th.slew_v(direction)
    if direction == "rise":
        start_lv, start_dir, end_lv, end_dir, back_dir = lower, "rise", upper, "rise", "fall"
    else:
        start_lv, start_dir, end_lv, end_dir, back_dir = upper, "fall", lower, "fall", "rise"
    starts = _after(crossing_times(ta, va, start_lv, start_dir), after)
    ends = crossing_times(ta, va, end_lv, end_dir)
    backs = crossing_times(ta, va, start_lv, back_dir)
    for t0 in starts[::-1]:
        k = np.searchsorted(ends, t0, side="right")
        if k == ends.size:
            continue
        t1 = ends[k]
        b = np.searchsorted(backs, t0, side="right")
        if b < backs.size and backs[b] < t1:
            continue
        return float((t1 - t0) / th.slew_derate)
    window = "" if after is None else f" starting at or after t = {after:.6g} s"
    raise MeasureError(
        f"no full {direction} transit from {start_lv:.6g} V to {end_lv:.6g} V{window}; the waveform "
        f"spans {va.min():.6g} V to {va.max():.6g} V"
    )


# classification

def rail(v_end: float, vdd: float, settle_frac: float) -> str:
    """'high' or 'low' when v_end lies within settle_frac * vdd of that rail, else 'unsettled'."""
    band = settle_frac * vdd
    if abs(v_end - vdd) <= band:
        return "high"
    if abs(v_end) <= band:
        return "low"
    return "unsettled"


OUTCOMES = ("captured", "not_captured", "unsettled")


def classify(v_end, vdd, expect_high, settle_pct=10.0) -> str:
    """'captured' if v_end is within settle_pct of the expected rail, 'not_captured' if within it of
    the other rail, else 'unsettled'."""
    end = _checks.number("v_end", v_end)
    vdd_v = _checks.positive("vdd", vdd)
    want_high = _checks.flag("expect_high", expect_high)
    r = rail(end, vdd_v, _checks.settle_fraction(settle_pct))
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
    end_rail = rail(float(va[-1]), vdd_v, frac)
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


# step readouts

def _window(t: np.ndarray, *arrays: np.ndarray, t0: float, t1: float):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise MeasureError(f"no samples in the window {t0:.6g} s to {t1:.6g} s")
    return (t[sel],) + tuple(a[sel] for a in arrays)


def measure_delay(w: dict[str, np.ndarray], plan, th: Thresholds, names) -> dict:
    """cell_rise, cell_fall, rise_transition, fall_transition (s) of the E2 and E3 edges."""
    vclk, vq = w[names[0]], w[names[2]]
    t = w["time"]
    out = {}
    for edge, q_dir, t_edge, t_end in (("rise", "rise", plan.e2, plan.e2 + plan.half),
                                        ("fall", "fall", plan.e3, plan.tstop)):
        ramp = plan.half  # the window starts half a period before the edge: CLK is low, Q settled
        tw, cw, qw = _window(t, vclk, vq, t0=t_edge - ramp, t1=t_end)
        if classify(qw[0], th.vdd, expect_high=(q_dir == "fall")) != "captured":
            raise MeasureError(f"Q is not at its starting rail before the {edge} edge ({qw[0]:.4g} V)")
        if classify(qw[-1], th.vdd, expect_high=(q_dir == "rise")) != "captured":
            raise MeasureError(f"Q did not settle to its {q_dir} value in the window ({qw[-1]:.4g} V)")
        t_clk = t50_input(tw, cw, th, "rise")
        t_q = t_last50(tw, qw, th)
        out[f"cell_{q_dir}_s"] = t_q - t_clk
        out[f"{q_dir}_transition_s"] = transition(tw, qw, th, q_dir)
    return out


def measure_clear(w: dict[str, np.ndarray], plan, th: Thresholds, names) -> dict:
    """cell_fall and fall_transition (s) of Q after the clear pin's fall; Q must start high and end low."""
    vclear, vq = w[names[1]], w[names[2]]
    tw, cw, qw = _window(w["time"], vclear, vq, t0=plan.t_ready, t1=plan.tstop)
    if classify(qw[0], th.vdd, expect_high=True) != "captured":
        raise MeasureError(f"Q is not high before the clear ({qw[0]:.4g} V)")
    if classify(qw[-1], th.vdd, expect_high=False) != "captured":
        raise MeasureError(f"Q did not clear within the window ({qw[-1]:.4g} V)")
    t_clear = t50_input(tw, cw, th, "fall")
    return {"cell_fall_s": t_last50(tw, qw, th) - t_clear, "fall_transition_s": transition(tw, qw, th, "fall")}


READY_PCT = 1.0  # starting Q's band before the tested edges, % of VDD


def measure_probe(w: dict[str, np.ndarray], plan, kind: str, edge: str, start_q_high: bool, captured_high: bool,
                  th: Thresholds, names) -> dict:
    """Outcome of one constraint probe at the window's end: 'captured' (Q at the passing value),
    'not_captured' or 'unsettled'. An unsettled probe is returned, not raised: a search counts it as
    failing, and a reference run raises on it. Where Q ends at the other rail from where it started,
    its clk-Q, D-Q and settling time (last exit from the 10% band, after CLK) are measured."""
    t = w["time"]
    vclk, vd, vq = (w[n] for n in names)
    t0 = plan.t_ready - 1e-12
    q0 = float(np.interp(t0, t, vq))
    if rail(q0, th.vdd, READY_PCT / 100.0) != ("high" if start_q_high else "low"):
        raise MeasureError(
            f"Q is at {q0:.4g} V before the tested edges, more than {READY_PCT:g}% of VDD off the first "
            f"edge's value: the first capture has not settled")
    tw, cw, dw, qw = _window(t, vclk, vd, vq, t0=t0, t1=plan.tstop)
    t_clk = t50_input(tw, cw, th, "rise", after=plan.clk[-2][0] - 1e-12)
    t_d = t50_input(tw, dw, th, edge, after=plan.d[-2][0] - 1e-12)
    q_end = float(qw[-1])
    out: dict = {
        "outcome": classify(q_end, th.vdd, expect_high=captured_high),
        "delta_s": t_clk - t_d,
        "q_end_v": q_end,
    }
    end = rail(q_end, th.vdd, th.settle_pct / 100.0)
    if end != "unsettled" and (end == "high") != start_q_high:
        tq = t_last50(tw, qw, th, after=t0)
        out["clk_q_s"] = tq - t_clk
        out["d_q_s"] = tq - t_d
        band = th.settle_pct / 100.0 * th.vdd
        outside = np.flatnonzero(np.abs(qw - (th.vdd if end == "high" else 0.0)) > band)
        out["q_settle_s"] = float(tw[outside[-1] + 1]) - t_clk
    if captured_high == start_q_high:
        still = out["outcome"] != "unsettled" and still_pass(
            tw, qw, th.vdd, start_q_high, float(tw[0]), float(tw[-1]), th.settle_pct)
        out["still"] = int(still)
    return out


def measure_charge(w: dict[str, np.ndarray], th, name_v: str, name_i: str, t_fall_start: float) -> dict:
    t, v, i = w["time"], w[name_v], w[name_i]
    t_r = t50_input(t, v, th, "rise")
    t_f = t50_input(t, v, th, "fall", after=t_fall_start)
    if not t_r < t_fall_start < t_f:
        raise MeasureError("pin ramps out of order")
    delivered = -i  # ngspice's source current flows into its + node; the pin is charged by -i
    q = np.concatenate([[0.0], np.cumsum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(t))])
    qa = float(np.interp(t_fall_start, t, q))
    q_rise = qa - float(np.interp(t_r - 0.5e-9 if t_r > 0.5e-9 else 0.0, t, q))
    q_fall = qa - float(q[-1])
    return {"rise_capacitance_f": q_rise / th.vdd, "fall_capacitance_f": q_fall / th.vdd}


def measure_snapshot(w: dict[str, np.ndarray], q_name: str, nodes, vectors, start_q_high: bool,
                     th: Thresholds) -> dict:
    """Every inner node's voltage at the end of a state's history, and Q's. Q more than READY_PCT of
    VDD off its starting rail there, or a voltage that is not finite, raises."""
    if len(nodes) != len(vectors):
        raise MeasureError(f"{len(nodes)} nodes for {len(vectors)} vectors")
    q_end = float(w[q_name][-1])
    if rail(q_end, th.vdd, READY_PCT / 100.0) != ("high" if start_q_high else "low"):
        raise MeasureError(
            f"Q is at {q_end:.4g} V at the end of the history, more than {READY_PCT:g}% of VDD off the "
            f"captured value: the history did not set the state")
    volts = [float(w[n][-1]) for n in vectors]
    bad = [n for n, v in zip(nodes, volts) if not np.isfinite(v)]
    if bad:
        raise MeasureError(f"the history's last point holds no voltage for {', '.join(bad)}")
    return {"t_end_s": float(w["time"][-1]), "q_v": q_end, "nodes": list(nodes), "volts": volts}
