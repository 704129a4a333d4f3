"""Threshold crossings, delays and slews of sampled waveforms (linear interpolation between samples).

A crossing of `level` is a passage from strictly one side of it to strictly the other. Samples exactly
at the level are passed through: a waveform that touches the level, or rests on it, and goes back has
not crossed it; one that rests on it and goes on crossed it at the first sample on the level.
"""

import numpy as np

from lucidflop.measure import _checks
from lucidflop.measure.errors import MeasureError
from lucidflop.measure.thresholds import Thresholds

_DIRECTIONS = ("rise", "fall", "either")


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
    r = _checks.rail(end, th.vdd, th.settle_pct / 100.0)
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
