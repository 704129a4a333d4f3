"""min_pulse_width readout: the pulse's width between its 50% crossings and Q at the window's end."""

from dataclasses import dataclass

import numpy as np

from lucidflop.measure import _checks
from lucidflop.measure.errors import MeasureError
from lucidflop.measure.readout import READY_PCT, classify, crossing_times, ff_pass, rail, t_last50
from lucidflop.measure.thresholds import Thresholds


@dataclass(frozen=True)
class PulseKind:
    """What one kind of min_pulse_width pulses and what Q does in it."""

    pin: str  # 'clock' or 'clear'
    first: str  # direction of the pulse's first edge
    start_q_high: bool
    end_q_high: bool  # Q's rail after a passing pulse
    timed_edge: int  # the pulse edge (0 or 1) that Q's delay runs from
    delay_key: str
    liberty_table: str  # rise_constraint or fall_constraint of min_pulse_width
    stays_low: bool = False  # passes on Q low from the pulse's first edge on, with no delay rule

    @property
    def second(self) -> str:
        return "rise" if self.first == "fall" else "fall"


PULSE_KINDS = {
    "clk_high": PulseKind("clock", "rise", False, True, 0, "clk_q_s", "rise_constraint"),
    "clk_high_q_fall": PulseKind("clock", "rise", True, False, 0, "clk_q_s", "rise_constraint"),
    "clk_low": PulseKind("clock", "fall", False, True, 1, "clk_q_s", "fall_constraint"),
    "clk_low_q_fall": PulseKind("clock", "fall", True, False, 1, "clk_q_s", "fall_constraint"),
    "clear_low": PulseKind("clear", "fall", True, False, 0, "clear_q_s", "fall_constraint"),
    # a clock gate's low pulse that must let its latch take a 0: GCLK falls with CLK and stays low
    "clk_low_gclk_low": PulseKind("clock", "fall", True, False, 0, "clk_q_s", "fall_constraint", stays_low=True),
}


def pulse_kind(kind: str) -> PulseKind:
    if kind not in PULSE_KINDS:
        raise MeasureError(f"pulse kind must be one of {', '.join(PULSE_KINDS)}, got {kind!r}")
    return PULSE_KINDS[kind]


# waveforms

def _wave(w: dict, name: str, t: np.ndarray) -> np.ndarray:
    if name not in w:
        raise MeasureError(f"no waveform {name}; the step holds {', '.join(sorted(w)) or 'none'}")
    try:
        return _checks.wave(t, w[name])[1]
    except MeasureError as exc:
        raise MeasureError(f"{name}: {exc}") from exc


def _crossings(t: np.ndarray, v: np.ndarray, th: Thresholds, direction: str) -> np.ndarray:
    return crossing_times(t, v, th.input_v(direction), direction)


def pulse_edges(t: np.ndarray, v: np.ndarray, th: Thresholds, first: str, name: str) -> tuple[float, float]:
    """The pulse's two input-threshold crossings: exactly one in `first` and one back after it."""
    second = "rise" if first == "fall" else "fall"
    a = _crossings(t, v, th, first)
    b = _crossings(t, v, th, second)
    if a.size != 1 or b.size != 1 or not a[0] < b[0]:
        raise MeasureError(
            f"{name} makes {a.size} {first} and {b.size} {second} crossings of its input threshold in the "
            f"window, not one {first} and then one {second}: no pulse to measure")
    return float(a[0]), float(b[0])


# readout

def measure_pulse(w: dict, plan, th: Thresholds, names) -> dict:
    """One pulse probe: the pulse's width, Q's outcome at the window's end and, where Q toggled, its
    delay from the pulse edge that moves it (clk_q_s, or clear_q_s of the clear pin's fall).

    names: (clock, data, clear or None, q) vector names. The window runs from 1 ps before plan.t_ready,
    where Q must lie within READY_PCT of VDD of its starting rail, to plan.tstop. In it the pulsed pin
    makes one pulse and every other named input stays put. For clear_low, `still` says whether Q,
    once inside the low band, stays in it to the window's end.
    """
    spec = pulse_kind(plan.kind)
    clock, data, clear, q = names
    pulsed = clock if spec.pin == "clock" else clear
    if pulsed is None:
        raise MeasureError(f"{plan.kind} pulses the clear pin, and the step names none")
    if "time" not in w:
        raise MeasureError(f"no time vector; the step holds {', '.join(sorted(w)) or 'none'}")
    t = _checks.array("time", w["time"])
    volts = {n: _wave(w, n, t) for n in names if n is not None}

    t0 = plan.t_ready - 1e-12
    if t0 < t[0] or t[-1] < plan.tstop - 1e-15:
        raise MeasureError(
            f"the waveforms span {t[0]:.6g} s to {t[-1]:.6g} s, not the window {t0:.6g} s to {plan.tstop:.6g} s")
    q0 = float(np.interp(t0, t, volts[q]))
    if rail(q0, th.vdd, READY_PCT / 100.0) != ("high" if spec.start_q_high else "low"):
        raise MeasureError(
            f"Q is at {q0:.4g} V before the pulse, more than {READY_PCT:g}% of VDD off its starting rail")
    inside = (t >= t0) & (t <= plan.tstop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples in the window {t0:.6g} s to {plan.tstop:.6g} s")
    tw = t[inside]
    window = {n: v[inside] for n, v in volts.items()}

    edges = pulse_edges(tw, window[pulsed], th, spec.first, pulsed)
    for n in (clock, data, clear):
        if n is None or n == pulsed:
            continue
        moves = _crossings(tw, window[n], th, "rise").size + _crossings(tw, window[n], th, "fall").size
        if moves:
            raise MeasureError(f"{n} crosses its input threshold {moves} time(s) in the pulse's window")

    qw = window[q]
    q_end = float(qw[-1])
    out: dict = {
        "outcome": classify(q_end, th.vdd, expect_high=spec.end_q_high, settle_pct=th.settle_pct),
        "width_s": edges[1] - edges[0],
        "q_end_v": q_end,
    }
    if out["outcome"] == "captured":
        out[spec.delay_key] = t_last50(tw, qw, th) - edges[spec.timed_edge]
    if spec.pin == "clear" or spec.stays_low:
        out["still"] = int(out["outcome"] == "captured" and _stays_low(tw, qw, th, edges[0]))
    return out


def _stays_low(t: np.ndarray, v: np.ndarray, th: Thresholds, t_from: float) -> bool:
    """Q enters the low band after t_from and no sample after its first entry leaves it."""
    band = v <= th.low_band_v()
    entry = np.flatnonzero(band & (t >= t_from))
    return entry.size > 0 and bool(np.all(band[entry[0]:]))


# pass criterion

def pulse_pass(reading: dict, kind: str, ref_s: float | None = None, degrade_pct: float = 10.0) -> bool:
    """clk_high and clk_low: ff_pass against ref_s, the clk-Q of a wide pulse; clear_low: Q cleared and
    still. An unsettled Q fails."""
    spec = pulse_kind(kind)
    outcome = reading.get("outcome")
    if outcome == "unsettled":
        return False
    if spec.pin == "clear" or spec.stays_low:
        if outcome not in ("captured", "not_captured"):
            raise MeasureError(f"outcome must be captured, not_captured or unsettled, got {outcome!r}")
        return outcome == "captured" and bool(_checks.count("still", reading.get("still")))
    return ff_pass(outcome, reading.get(spec.delay_key), ref_s, degrade_pct)
