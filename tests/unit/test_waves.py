"""Stimulus planning: ramps sit on their threshold times, probes put D where the offset says."""

import numpy as np
import pytest

from lucidflop.measure import MeasureError, Thresholds, t50_input, transition
from lucidflop.sweep import waves

TH = Thresholds(vdd=1.8)


def _wave(points, n=200001):
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    tt = np.linspace(0, t[-1] + 1e-9, n)
    return tt, np.interp(tt, t, v)


def test_ramp_is_slew_over_the_threshold_span():
    # the shipped driver waveform: index slew 0.01 ns -> 0 to 100% in 0.0166667 ns
    assert waves.ramp_s(0.01e-9, TH, "rise") == pytest.approx(0.01e-9 / 0.6)
    th = Thresholds(vdd=1.8, slew_lower_fall=0.3, slew_upper_fall=0.7, slew_derate=0.5)
    assert waves.ramp_s(1e-9, th, "fall") == pytest.approx(0.5e-9 / 0.4)
    with pytest.raises(MeasureError):
        waves.ramp_s(0.0, TH, "rise")


def test_pwl_edges_measure_back_to_their_slew_and_threshold_time():
    pts = waves.pwl(False, [waves.Edge(1e-9, "rise", 0.1e-9), waves.Edge(3e-9, "fall", 0.5e-9)], TH)
    t, v = _wave(pts)
    assert t50_input(t, v, TH, "rise") == pytest.approx(1e-9, abs=1e-14)
    assert t50_input(t, v, TH, "fall") == pytest.approx(3e-9, abs=1e-14)
    assert transition(t, v, TH, "rise") == pytest.approx(0.1e-9, rel=1e-3)
    assert transition(t, v, TH, "fall") == pytest.approx(0.5e-9, rel=1e-3)


def test_pwl_refuses_wrong_order_and_direction():
    with pytest.raises(MeasureError, match="due to rise"):
        waves.pwl(False, [waves.Edge(1e-9, "fall", 0.1e-9)], TH)
    with pytest.raises(MeasureError, match="not after"):
        waves.pwl(False, [waves.Edge(1e-9, "rise", 0.1e-9), waves.Edge(1.01e-9, "fall", 0.1e-9)], TH)


@pytest.mark.parametrize("kind,offset", [("setup", 71.3e-12), ("setup", -97e-12), ("hold", -518e-12),
                                          ("hold", 40e-12)])
@pytest.mark.parametrize("d_edge", ["rise", "fall"])
def test_constraint_plan_puts_d_at_the_signed_offset(kind, offset, d_edge):
    rs, cs, load = 0.01e-9, 1.5e-9, 0.5e-15
    reach = 3e-9
    for start_q_high in (False, True):
        p = waves.constraint_plan(kind, offset, related_slew_s=rs, constrained_slew_s=cs, load_f=load, th=TH,
                                  d_edge=d_edge, start_q_high=start_q_high, reach_s=reach)
        t, c = _wave(p.clk)
        t2, d = _wave(p.d)
        t_clk = t50_input(t, c, TH, "rise", after=p.clk[-2][0])
        t_d = t50_input(t2, d, TH, d_edge, after=p.d[-2][0])
        signed = t_clk - t_d if kind == "setup" else t_d - t_clk
        assert signed == pytest.approx(offset, abs=1e-15)
        assert t_clk == pytest.approx(p.t_clk, abs=1e-15)
        # D holds the first edge's value at the first clock edge
        assert (d[np.searchsorted(t2, p.clk[1][0])] > 0.9) == start_q_high


def test_constraint_plan_refuses_an_offset_beyond_its_reach():
    with pytest.raises(MeasureError, match="beyond the plan's reach"):
        waves.constraint_plan("setup", 2.01e-9, related_slew_s=1e-11, constrained_slew_s=1e-11, load_f=1e-15,
                              th=TH, d_edge="rise", start_q_high=False, reach_s=2e-9)
    with pytest.raises(MeasureError, match="kind"):
        waves.constraint_plan("removal", 0.0, related_slew_s=1e-11, constrained_slew_s=1e-11, load_f=1e-15,
                              th=TH, d_edge="rise", start_q_high=False, reach_s=2e-9)


def test_delay_plan_edges_are_a_half_period_from_every_d_move():
    p = waves.delay_plan(1.5e-9, 0.162e-12, TH)
    t, c = _wave(p.clk, 400001)
    rises = [t50_input(t, c, TH, "rise", after=a) for a in (0.0, p.e2 - p.half, p.e3 - p.half)]
    assert rises[1] == pytest.approx(p.e2, abs=1e-14) and rises[2] == pytest.approx(p.e3, abs=1e-14)
    d_moves = [x[0] for x in p.d[1:]]
    for e in rises:
        assert min(abs(e - m) for m in d_moves) >= p.half - 2 * waves.ramp_s(1.5e-9, TH, "rise")
    assert p.tstop == pytest.approx(p.e3 + p.half)
    assert waves.tmax_s(0.5e-15) == 1e-12 and waves.tmax_s(0.162e-12) == 5e-12
