"""A flop probe's and a delay point's measurement on synthetic waveforms (no ngspice)."""

import numpy as np
import pytest

from lucidflop.measure import MeasureError, Thresholds
from lucidflop.sweep import flop, waves

TH = Thresholds(vdd=1.8)
NAMES = ["v(clk)", "v(d)", "v(q)"]


def _q(t, t_switch, high_after, start_high, ramp=20e-12):
    lo, hi = (1.8, 0.0) if start_high else (0.0, 1.8)
    if not high_after == (not start_high):
        return np.full_like(t, lo)
    x = np.clip((t - (t_switch - ramp / 2)) / ramp, 0, 1)
    return lo + (hi - lo) * x


def _waves(plan, q):
    t = np.linspace(0, plan.tstop, 400001)
    clk = np.interp(t, [p[0] for p in plan.clk], [p[1] for p in plan.clk])
    d = np.interp(t, [p[0] for p in plan.d], [p[1] for p in plan.d])
    return {"time": t, "v(clk)": clk, "v(d)": d, "v(q)": q(t)}


def _plan(kind, offset, d_edge, start_q_high):
    return waves.constraint_plan(kind, offset, related_slew_s=10e-12, constrained_slew_s=10e-12, load_f=0.5e-15,
                                 th=TH, d_edge=d_edge, start_q_high=start_q_high, reach_s=1e-9)


def _spec(kind, d_edge, start_q_high):
    return flop.ProbeSpec(kind, d_edge, start_q_high, 10e-12, 10e-12, 0.5e-15, 1e-9)


@pytest.mark.parametrize("d_edge", ["rise", "fall"])
def test_setup_probe_measures_clk_q_and_d_q_from_the_waveforms(d_edge):
    start_high = d_edge == "fall"
    plan = _plan("setup", 50e-12, d_edge, start_high)
    # E1 holds Q at start_high (flat), the tested edge switches it 180 ps after CLK
    w = _waves(plan, lambda t: np.where(t < plan.t_clk, 1.8 if start_high else 0.0,
                                        _q(t, plan.t_clk + 180e-12, not start_high, start_high)))
    r = flop.measure_probe(w, plan, _spec("setup", d_edge, start_high), TH, NAMES)
    assert r["outcome"] == "captured"
    assert r["clk_q_s"] == pytest.approx(180e-12, abs=2e-15)
    assert r["delta_s"] == pytest.approx(50e-12, abs=2e-15)
    # D-Q = setup + clk-Q (first paper, Section II.A), with each side measured on its own waveform
    assert r["d_q_s"] == pytest.approx(r["delta_s"] + r["clk_q_s"], abs=1e-18)


def test_not_captured_and_unsettled():
    plan = _plan("setup", -50e-12, "rise", False)
    w = _waves(plan, lambda t: np.zeros_like(t))
    r = flop.measure_probe(w, plan, _spec("setup", "rise", False), TH, NAMES)
    assert r["outcome"] == "not_captured" and "clk_q_s" not in r
    w = _waves(plan, lambda t: np.where(t < plan.t_clk, 0.0, 0.9))
    with pytest.raises(MeasureError, match="unsettled"):
        flop.measure_probe(w, plan, _spec("setup", "rise", False), TH, NAMES)


def test_q_at_the_wrong_rail_before_the_tested_edge_fails():
    plan = _plan("setup", 50e-12, "rise", False)
    w = _waves(plan, lambda t: np.full_like(t, 1.8))
    with pytest.raises(MeasureError, match="before the tested edges"):
        flop.measure_probe(w, plan, _spec("setup", "rise", False), TH, NAMES)


def test_hold_still_probe_sees_a_glitch():
    # hold of D rise with Q starting at the old value 0: Q must stay within 10% of 0
    plan = _plan("hold", 20e-12, "rise", False)
    spec = _spec("hold", "rise", False)
    assert not spec.q_moves
    flat = flop.measure_probe(_waves(plan, lambda t: np.zeros_like(t)), plan, spec, TH, NAMES)
    assert flat["outcome"] == "captured" and flat["still"] == 1
    bump = lambda t: 0.5 * np.exp(-(((t - plan.t_clk - 100e-12) / 20e-12) ** 2))  # noqa: E731
    glitch = flop.measure_probe(_waves(plan, bump), plan, spec, TH, NAMES)
    assert glitch["outcome"] == "captured" and glitch["still"] == 0


def test_worst_of_takes_the_larger_in_either_order():
    a = flop.ConstraintResult("hold", "rise", True, "ff_pushout", -30e-12, 1.7e-10, 1.8e-10, 10)
    b = flop.ConstraintResult("hold", "rise", False, "q_still", -25e-12, None, None, 10)
    assert flop.worst_of([a, b]) is b and flop.worst_of([b, a]) is b
    with pytest.raises(MeasureError):
        flop.worst_of([])
    assert flop.hold_states("rise") == [True, False] and flop.hold_states("fall") == [False, True]


def test_delay_point_measure_and_its_failures():
    plan = waves.delay_plan(10e-12, 0.5e-15, TH)

    def q(t):
        up = _q(t, plan.e2 + 170e-12, True, False)
        return np.where(t < plan.e3, up, _q(t, plan.e3 + 150e-12, False, True))

    r = flop.measure_delay(_waves(plan, q), plan, TH, NAMES)
    assert r["cell_rise_s"] == pytest.approx(170e-12, abs=2e-15)
    assert r["cell_fall_s"] == pytest.approx(150e-12, abs=2e-15)
    assert r["rise_transition_s"] == pytest.approx(0.6 * 20e-12, rel=1e-2)
    with pytest.raises(MeasureError, match="did not settle|starting rail"):
        flop.measure_delay(_waves(plan, lambda t: np.zeros_like(t)), plan, TH, NAMES)
