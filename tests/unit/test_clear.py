"""The clear arc and the release of a clear against the clock, on synthetic waveforms (no ngspice)."""

import numpy as np
import pytest

from lucidflop.measure import MeasureError, Thresholds
from lucidflop.measure.readout import measure_clear, measure_probe
from lucidflop.sweep import waves

TH = Thresholds(vdd=1.8)
NAMES = ["v(clk)", "v(reset_b)", "v(q)"]
PS = 1e-12


def _on(t, points):
    x, y = zip(*points)
    return np.interp(t, x, y)


def _clear_waves(plan, q_start=1.8, q_end=0.0, delay=200 * PS, fall=60 * PS, clear=None):
    t = np.linspace(0.0, plan.tstop, 40001)
    q = np.where(t < plan.t_clear + delay - fall / 2, q_start,
                 np.where(t > plan.t_clear + delay + fall / 2, q_end,
                          q_start + (q_end - q_start) * (t - (plan.t_clear + delay - fall / 2)) / fall))
    return {"time": t, NAMES[0]: _on(t, plan.clk), NAMES[1]: _on(t, plan.clear if clear is None else clear),
            NAMES[2]: q}


def test_the_clear_plan_captures_a_one_and_then_clears():
    plan = waves.clear_plan(0.5e-9, 0.05e-12, TH)
    assert plan.clear[0] == (0.0, 1.8) and len(plan.clear) == 3 and plan.clear[-1][1] == 0.0
    assert plan.clk[-1][1] == 0.0 and plan.clk[-1][0] < plan.t_ready
    start, end = plan.clear[1][0], plan.clear[2][0]
    assert plan.t_ready < start < plan.t_clear < end < plan.tstop
    assert plan.t_clear == pytest.approx(start + 0.5 * (end - start), abs=2e-15)


def test_cell_fall_runs_from_the_clear_to_q():
    plan = waves.clear_plan(0.01e-9, 0.5e-15, TH)
    got = measure_clear(_clear_waves(plan), plan, TH, NAMES)
    assert got["cell_fall_s"] == pytest.approx(200 * PS, abs=0.05 * PS)
    assert got["fall_transition_s"] == pytest.approx(0.6 * 60 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("end,volts,ok,message", [
    ("q_end", 0.1 * 1.8 - 0.002, True, None), ("q_end", 0.1 * 1.8 + 0.002, False, "did not clear"),
    ("q_start", 0.9 * 1.8 + 0.002, True, None), ("q_start", 0.9 * 1.8 - 0.002, False, "not high before the clear")])
def test_q_must_start_and_end_within_ten_percent_of_its_rails(end, volts, ok, message):
    plan = waves.clear_plan(0.01e-9, 0.5e-15, TH)
    w = _clear_waves(plan, **{end: volts})
    if ok:
        assert measure_clear(w, plan, TH, NAMES)["cell_fall_s"] > 0
    else:
        with pytest.raises(MeasureError, match=message):
            measure_clear(w, plan, TH, NAMES)


def test_a_clear_pin_that_never_falls_or_is_garbled_or_missing_fails():
    plan = waves.clear_plan(0.01e-9, 0.5e-15, TH)
    with pytest.raises(MeasureError, match="no fall crossing|never"):
        measure_clear(_clear_waves(plan, clear=[(0.0, 1.8), (plan.tstop, 1.8)]), plan, TH, NAMES)
    w = _clear_waves(plan)
    w[NAMES[1]] = w[NAMES[1]].copy()
    w[NAMES[1]][-100] = np.nan
    with pytest.raises(MeasureError):
        measure_clear(w, plan, TH, NAMES)
    del w[NAMES[1]]
    with pytest.raises(KeyError):
        measure_clear(w, plan, TH, NAMES)


# removal: Q must stay cleared; recovery: the clock must capture D

def _release(kind, offset, q):
    plan = waves.constraint_plan(kind, offset, related_slew_s=10 * PS, constrained_slew_s=10 * PS, load_f=0.5e-15,
                                 th=TH, d_edge="rise", start_q_high=False, window_s=600 * PS, tmax_s=2 * PS,
                                 from_snapshot=True)
    t = np.linspace(0.0, plan.tstop, 20001)
    w = {"time": t, NAMES[0]: _on(t, plan.clk), NAMES[1]: _on(t, plan.d), NAMES[2]: q(t, plan)}
    return measure_probe(w, plan, kind, "rise", False, kind == "recovery", TH, NAMES)


@pytest.mark.parametrize("bump,still", [(0.1 * 1.8 - 0.002, 1), (0.1 * 1.8 + 0.002, 0)])
def test_removal_holds_q_within_ten_percent_of_the_cleared_rail(bump, still):
    def q(t, plan):
        return bump * np.exp(-(((t - plan.t_clk - 150 * PS) / (40 * PS)) ** 2))

    r = _release("removal", 100 * PS, q)
    assert r["outcome"] == "captured" and r["still"] == still


def test_recovery_measures_clk_q_of_the_captured_one():
    def q(t, plan):
        return np.clip((t - plan.t_clk - 200 * PS) / (40 * PS) + 0.5, 0.0, 1.0) * 1.8

    r = _release("recovery", 50 * PS, q)
    assert r["outcome"] == "captured"
    assert r["clk_q_s"] == pytest.approx(200 * PS, abs=0.1 * PS)
    assert r["delta_s"] == pytest.approx(50 * PS, abs=0.1 * PS)
