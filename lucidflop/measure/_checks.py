"""Input checks shared by the measurement functions: garbled input raises MeasureError, never passes."""

import math

import numpy as np

from lucidflop.measure.errors import MeasureError


def number(name: str, value) -> float:
    """`value` as a finite float; a bool, None, string, NaN or infinity raises MeasureError."""
    if isinstance(value, (bool, np.bool_)) or value is None:
        raise MeasureError(f"{name} must be a number, got {value!r}")
    try:
        x = float(value)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} must be a number, got {value!r}") from exc
    if not math.isfinite(x):
        raise MeasureError(f"{name} must be finite, got {x!r}")
    return x


def positive(name: str, value) -> float:
    x = number(name, value)
    if x <= 0.0:
        raise MeasureError(f"{name} must be > 0, got {x!r}")
    return x


def flag(name: str, value) -> bool:
    """`value` as a bool; anything but True/False (numpy's included) raises MeasureError."""
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    raise MeasureError(f"{name} must be True or False, got {value!r}")


def count(name: str, value, minimum: int = 0) -> int:
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be >= {minimum}, got {value!r}")
    return int(value)


def settle_fraction(settle_pct) -> float:
    """settle_pct as a fraction of VDD; the two rail bands must not touch, so 0 < settle_pct < 50."""
    pct = number("settle_pct", settle_pct)
    if not 0.0 < pct < 50.0:
        raise MeasureError(f"settle_pct must lie in (0, 50), got {pct!r}")
    return pct / 100.0


def array(name: str, values) -> np.ndarray:
    """A 1-D float array of finite values, at least one long."""
    try:
        a = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not numeric: {exc}") from exc
    if a.ndim != 1:
        raise MeasureError(f"{name} must be 1-D, got shape {a.shape}")
    if a.size == 0:
        raise MeasureError(f"{name} is empty")
    bad = np.flatnonzero(~np.isfinite(a))
    if bad.size:
        raise MeasureError(f"{name} holds {bad.size} non-finite value(s), first at index {bad[0]}")
    return a


def wave(t, v) -> tuple[np.ndarray, np.ndarray]:
    """(t, v) as float arrays: equal lengths, at least 2 samples, finite, t strictly increasing."""
    ta = array("t", t)
    va = array("v", v)
    if ta.size != va.size:
        raise MeasureError(f"t and v differ in length: {ta.size} and {va.size}")
    if ta.size < 2:
        raise MeasureError(f"a waveform needs at least 2 samples, got {ta.size}")
    steps = np.diff(ta)
    bad = np.flatnonzero(steps <= 0.0)
    if bad.size:
        i = int(bad[0])
        raise MeasureError(
            f"time is not strictly increasing: t[{i}] = {ta[i]!r}, t[{i + 1}] = {ta[i + 1]!r}"
        )
    return ta, va


def window(ta: np.ndarray, t_from, t_to) -> tuple[float, float]:
    """A time window [t_from, t_to] that is not empty and lies within the waveform's time span."""
    a, b = number("t_from", t_from), number("t_to", t_to)
    if not a < b:
        raise MeasureError(f"window [t_from, t_to] = [{a!r}, {b!r}] is empty")
    if a < ta[0] or b > ta[-1]:
        raise MeasureError(
            f"window [{a:.6g}, {b:.6g}] s lies outside the waveform's [{ta[0]:.6g}, {ta[-1]:.6g}] s"
        )
    return a, b
