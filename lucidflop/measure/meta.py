"""Metastability: tail timing, the log-linear fit, T0, MTBF and the tail's offsets."""

import math
from dataclasses import dataclass

import numpy as np

from lucidflop.measure import _checks
from lucidflop.measure.errors import MeasureError
from lucidflop.measure.readout import crossing_times, final_rail
from lucidflop.measure.thresholds import Thresholds

MIN_TAIL_POINTS = 5
RESIDUAL_LIMIT = 0.005    # max |fit - clk_q| / clk_q over a side's points
START_TAU = 4.0           # first tail point, tau beyond tail_ref
SPAN_TAU = 8.0            # least span of the tail points, tau
_LN_MAX = 700.0           # exp() stays finite below this


# timing a point

def _band(t, v, th: Thresholds, after):
    if not isinstance(th, Thresholds):
        raise MeasureError(f"th must be Thresholds, got {type(th).__name__}")
    ta, va = _checks.wave(t, v)
    start = _checks.number("after", after)
    if not ta[0] <= start < ta[-1]:
        raise MeasureError(f"after = {start:.6g} s lies outside the waveform's [{ta[0]:.6g}, {ta[-1]:.6g}) s")
    high = final_rail(va, th) == "high"
    return ta, va, start, high


def tail_time(t, v, th: Thresholds, after) -> float | None:
    """When Q last comes back into the settle band around its final rail, at or after `after` (s).

    None when Q stays inside the band from `after` on (no excursion); MeasureError when Q ends unsettled.
    """
    ta, va, start, high = _band(t, v, th, after)
    level = th.high_band_v() if high else th.low_band_v()
    entries = crossing_times(ta, va, level, "rise" if high else "fall")
    entries = entries[entries >= start]
    return float(entries[-1]) if entries.size else None


def excursion_v(t, v, th: Thresholds, after) -> float:
    """Q's largest distance from its final rail at or after `after`, V."""
    ta, va, start, high = _band(t, v, th, after)
    rail_v = th.vdd if high else 0.0
    return float(np.max(np.abs(va[ta >= start] - rail_v)))


# fitting a side

@dataclass(frozen=True)
class SideFit:
    points: int                    # points with a time, all fitted
    excursion_v: float | None      # largest excursion over every point of the side, V
    tau_s: float | None
    a_s: float | None              # clk_q at |delta - delta0| = 1 s
    residual: float | None         # max |fit - clk_q| / clk_q
    clk_q_min_s: float | None
    clk_q_max_s: float | None
    last3_tau_s: float | None      # slope per e-fold of the three deepest points
    log_offsets: tuple[float, ...] = ()   # ln(|delta - delta0| / 1 s) of the fitted points
    clk_q_s: tuple[float, ...] = ()

    @property
    def has_tail(self) -> bool:
        return self.points > 0

    @property
    def span_tau(self) -> float | None:
        if not self.has_tail:
            return None
        return (self.clk_q_max_s - self.clk_q_min_s) / self.tau_s

    def intercept_s(self, tau_s: float) -> float:
        """Least-squares a of this side's points with the slope held at tau_s."""
        if not self.has_tail:
            raise MeasureError("a side without a tail has no intercept")
        tau = _checks.positive("tau_s", tau_s)
        return float(np.mean(self.clk_q_s) + tau * np.mean(self.log_offsets))


def _slope(x: np.ndarray, y: np.ndarray) -> tuple[float, float]:
    xm, ym = float(np.mean(x)), float(np.mean(y))
    b = float(np.sum((x - xm) * (y - ym)) / np.sum((x - xm) ** 2))
    return b, ym - b * xm


def _times(times_s) -> np.ndarray:
    if isinstance(times_s, (str, bytes)) or not hasattr(times_s, "__len__"):
        raise MeasureError(f"times_s must be a sequence, got {times_s!r}")
    out = np.full(len(times_s), np.nan)
    for i, x in enumerate(times_s):
        if x is not None:
            out[i] = _checks.positive(f"times_s[{i}]", x)
    return out


def fit_side(offsets_s, times_s, delta0_s, excursions_v=None, min_points=MIN_TAIL_POINTS) -> SideFit:
    """Fit clk_q = a - tau * ln(|delta - delta0| / 1 s) over the points whose time is not None.

    A side where no point has a time has no tail (SideFit.has_tail False); between one and
    min_points - 1 timed points is an error.
    """
    offsets = _checks.array("offsets_s", offsets_s)
    times = _times(times_s)
    delta0 = _checks.number("delta0_s", delta0_s)
    need = _checks.count("min_points", min_points, minimum=3)
    if times.size != offsets.size:
        raise MeasureError(f"offsets_s and times_s differ in length: {offsets.size} and {times.size}")
    excursion = None
    if excursions_v is not None:
        swings = _checks.array("excursions_v", excursions_v)
        if swings.size != offsets.size:
            raise MeasureError(f"offsets_s and excursions_v differ in length: {offsets.size} and {swings.size}")
        if np.any(swings < 0.0):
            raise MeasureError("excursions_v holds a negative excursion")
        excursion = float(swings.max())

    # one side of delta0
    distance = offsets - delta0
    if np.any(distance == 0.0):
        raise MeasureError(f"an offset equals delta0 ({delta0:.6g} s): its log is undefined")
    if np.any(distance > 0.0) and np.any(distance < 0.0):
        raise MeasureError("offsets lie on both sides of delta0; fit each side on its own")

    timed = ~np.isnan(times)
    count = int(timed.sum())
    if count == 0:
        return SideFit(0, excursion, None, None, None, None, None, None)
    if count < need:
        raise MeasureError(f"the side has {count} tail points, at least {need} are needed")
    x = np.log(np.abs(distance[timed]))
    y = times[timed]
    if np.unique(x).size != x.size:
        raise MeasureError("offsets_s holds the same offset twice")

    # tail and its deepest three points
    b, a = _slope(x, y)
    tau = -b
    if not tau > 0.0:
        raise MeasureError(f"fitted tau is {tau * 1e12:.6g} ps: clk_q does not grow towards delta0")
    residual = float(np.max(np.abs(y - (a + b * x)) / y))
    deepest = np.argsort(x)[:3]
    b3, _ = _slope(x[deepest], y[deepest])
    return SideFit(count, excursion, tau, a, residual, float(y.min()), float(y.max()), -b3,
                   tuple(float(u) for u in x), tuple(float(u) for u in y))


# T0 and MTBF

@dataclass(frozen=True)
class Window:
    t0_s: float
    error_factor: float                # t_r at the points' centroid / tau
    terms_s: tuple[float | None, ...]  # each side's share of T0, None without a tail


def _exp(name: str, exponent: float) -> float:
    if exponent > _LN_MAX:
        raise MeasureError(f"{name} overflows: exponent {exponent:.6g}")
    return math.exp(exponent)


def t0(sides, tail_ref_s, tau_s) -> Window:
    """T0 = sum over sides with a tail of exp((a_side - tail_ref) / tau) * 1 s, at the common tau."""
    if isinstance(sides, SideFit) or not hasattr(sides, "__iter__"):
        raise MeasureError(f"sides must be a sequence of SideFit, got {sides!r}")
    sides = list(sides)
    if not sides or not all(isinstance(s, SideFit) for s in sides):
        raise MeasureError("sides must be a non-empty sequence of SideFit")
    ref = _checks.number("tail_ref_s", tail_ref_s)
    tau = _checks.positive("tau_s", tau_s)
    tails = [s for s in sides if s.has_tail]
    if not tails:
        raise MeasureError("no side has a tail: T0 is undefined")

    # Each side's a is refitted at the common tau, because a sits some 35 e-folds from the points and
    # moves by 0.35 tau for each 1% of tau between the sides.
    terms = tuple(_exp("T0", (s.intercept_s(tau) - ref) / tau) if s.has_tail else None for s in sides)
    centroid = float(np.mean(np.concatenate([s.clk_q_s for s in tails])))
    return Window(float(sum(x for x in terms if x is not None)), (centroid - ref) / tau, terms)


def resolution_exponent(t_r_s, tau_m_s, tau_s_s=None, t_h_s=None) -> float:
    """t_r / tau_m up to t_h, t_h / tau_m + (t_r - t_h) / tau_s beyond; t_r / tau_m without a slave."""
    t_r = _checks.number("t_r_s", t_r_s)
    if t_r < 0.0:
        raise MeasureError(f"t_r_s must be >= 0, got {t_r!r}")
    tau_m = _checks.positive("tau_m_s", tau_m_s)
    if (tau_s_s is None) != (t_h_s is None):
        raise MeasureError("tau_s_s and t_h_s must be given together")
    if tau_s_s is None:
        return t_r / tau_m
    tau_slave = _checks.positive("tau_s_s", tau_s_s)
    t_h = _checks.number("t_h_s", t_h_s)
    if t_h < 0.0:
        raise MeasureError(f"t_h_s must be >= 0, got {t_h!r}")
    if t_r <= t_h:
        return t_r / tau_m
    return t_h / tau_m + (t_r - t_h) / tau_slave


def mtbf_s(t_r_s, tau_m_s, t0_s, f_clk_hz, f_data_hz, tau_s_s=None, t_h_s=None) -> float:
    """MTBF = exp(exponent) / (T0 * f_clk * f_data), s."""
    exponent = resolution_exponent(t_r_s, tau_m_s, tau_s_s, t_h_s)
    rate = (math.log(_checks.positive("t0_s", t0_s)) + math.log(_checks.positive("f_clk_hz", f_clk_hz))
            + math.log(_checks.positive("f_data_hz", f_data_hz)))
    return _exp("MTBF", exponent - rate)


# tail offsets

def tail_offsets(delta0_s, side, tail_ref_s, tau_s, a_s, points=9, start_tau=START_TAU,
                 span_tau=SPAN_TAU) -> np.ndarray:
    """Offsets whose clk_q, by the estimate (tau_s, a_s), lies evenly spaced in t_r from
    start_tau to start_tau + span_tau beyond tail_ref; side is +1 or -1, the sign of delta - delta0."""
    delta0 = _checks.number("delta0_s", delta0_s)
    if isinstance(side, (bool, np.bool_)) or side not in (1, -1):
        raise MeasureError(f"side must be +1 or -1, got {side!r}")
    ref = _checks.number("tail_ref_s", tail_ref_s)
    tau = _checks.positive("tau_s", tau_s)
    a = _checks.number("a_s", a_s)
    count = _checks.count("points", points, minimum=MIN_TAIL_POINTS)
    start = _checks.number("start_tau", start_tau)
    span = _checks.number("span_tau", span_tau)
    if start < START_TAU or span < SPAN_TAU:
        raise MeasureError(
            f"tail points must start at least {START_TAU:g} tau beyond tail_ref and span at least "
            f"{SPAN_TAU:g} tau, got {start:g} and {span:g}")

    t_r = np.linspace(start, start + span, count) * tau
    distance = np.exp((a - ref - t_r) / tau)
    offsets = delta0 + side * distance

    # float resolution at delta0
    kept = side * (offsets - delta0)
    if np.any(np.abs(kept - distance) > 0.01 * distance):
        raise MeasureError(
            f"the deepest offset, {distance[-1]:.3g} s from delta0 = {delta0:.6g} s, is below float resolution")
    return offsets
