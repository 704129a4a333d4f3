"""Readouts and pass rules of the latch and the clock gate on synthetic waveforms (no ngspice)."""

import re

import numpy as np
import pytest

from lucidflop.measure import MeasureError, Thresholds
from lucidflop.measure.level import (
    gate_judge, gate_outcome, latch_judge, measure_follow, measure_gate_probe, measure_latch_probe,
)
from lucidflop.sweep import level

TH = Thresholds(vdd=1.8)
VDD = 1.8
PS = 1e-12
FS = 1e-15
REF = 100 * PS
LATCH = ("v(gate)", "v(d)", "v(q)")
GATE = ("v(clk)", "v(gate)", "v(gclk)")


def _plan(group, kind="setup", edge="rise", offset=200 * PS):
    return level.probe_plan(group, kind, offset, related_slew_s=10 * PS, constrained_slew_s=10 * PS, th=TH,
                            edge=edge, window_s=1e-9, tmax_s=2 * PS)


def _sample(tstop, pwls):
    """Each PWL on a 1 ps grid that also holds every corner, so a crossing is exact."""
    corners = [t for points in pwls.values() for t, _ in points if t < tstop]
    t = np.unique(np.concatenate([np.arange(0.0, tstop, PS), corners, [tstop]]))
    out = {"time": t}
    for name, points in pwls.items():
        tc, vc = np.array(points).T
        out[name] = np.interp(t, tc, vc)
    return out


def _mid(a, b):
    """The 50% time of a straight ramp between corners a and b."""
    return 0.5 * (a[0] + b[0])


def _swing(high_first, t50, ramp):
    start, end = (VDD, 0.0) if high_first else (0.0, VDD)
    return [(0.0, start), (t50 - ramp / 2, start), (t50 + ramp / 2, end)]


def _bump(rail, peak, t_from):
    return [(0.0, rail), (t_from, rail), (t_from + 30 * PS, peak), (t_from + 60 * PS, rail)]


def _pulse(t_up, t_down, top=VDD, ramp=20 * PS):
    return [(0.0, 0.0), (t_up - ramp / 2, 0.0), (t_up + ramp / 2, top), (t_down - ramp / 2, top),
            (t_down + ramp / 2, 0.0)]


def _latch_waves(plan, q):
    return _sample(plan.tstop, {"v(gate)": plan.rel, "v(d)": plan.d, "v(q)": q})


def _gate_waves(plan, gclk):
    return _sample(plan.tstop, {"v(clk)": plan.rel, "v(gate)": plan.d, "v(gclk)": gclk})


def _clock_edges(plan):
    """CLK's rise and fall 50% times (its PWL: low, rise, high, fall)."""
    return _mid(plan.rel[1], plan.rel[2]), _mid(plan.rel[3], plan.rel[4])


# latch

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("ratio,passed", [(1.0999, True), (1.1001, False)])
def test_latch_setup_passes_up_to_the_pushout_of_d_q_ref(edge, ratio, passed):
    plan = _plan("latch", "setup", edge)
    old = edge == "fall"
    q = _swing(old, _mid(plan.d[-2], plan.d[-1]) + ratio * REF, 20 * PS)
    r = measure_latch_probe(_latch_waves(plan, q), plan, old, not old, TH, LATCH)
    assert r["outcome"] == "captured"
    assert r["d_q_s"] == pytest.approx(ratio * REF, abs=FS)
    assert r["delta_s"] == pytest.approx(200 * PS, abs=FS)
    ok, margin = latch_judge(r, True, REF)
    assert ok == passed and margin == pytest.approx((1.1 - ratio) * REF, abs=FS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("dip,passed", [(0.1799, True), (0.1801, False)])
def test_latch_hold_passes_while_q_keeps_its_rail_within_the_band(edge, dip, passed):
    plan = _plan("latch", "hold", edge, 50 * PS)
    old = edge == "fall"
    rail = VDD if old else 0.0
    q = _bump(rail, rail - dip if old else dip, _mid(plan.rel[-2], plan.rel[-1]))
    r = measure_latch_probe(_latch_waves(plan, q), plan, old, old, TH, LATCH)
    assert r["outcome"] == "captured" and r["still"] == int(passed)
    assert latch_judge(r, False, REF) == (passed, None)


def test_latch_d_q_runs_to_qs_last_crossing():
    plan = _plan("latch")
    t_d = _mid(plan.d[-2], plan.d[-1])
    q = [(0.0, 0.0), (t_d + 40 * PS, 0.0), (t_d + 60 * PS, 1.2), (t_d + 80 * PS, 0.6), (t_d + 95 * PS, 0.6),
         (t_d + 125 * PS, VDD)]
    r = measure_latch_probe(_latch_waves(plan, q), plan, False, True, TH, LATCH)
    assert r["d_q_s"] == pytest.approx(102.5 * PS, abs=FS)
    assert latch_judge(r, True, REF)[0] is True


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_an_unsettled_latch_q_fails(kind):
    plan = _plan("latch", kind)
    q = [(0.0, 0.0), (plan.t_d + 50 * PS, 0.0), (plan.t_d + 80 * PS, 0.9)]
    r = measure_latch_probe(_latch_waves(plan, q), plan, False, kind == "setup", TH, LATCH)
    assert r["outcome"] == "unsettled" and "d_q_s" not in r
    assert latch_judge(r, kind == "setup", REF) == (False, None)


def test_a_latch_q_off_its_rail_before_the_edges_is_refused():
    plan = _plan("latch")
    with pytest.raises(MeasureError, match="Q is at 0.05 V before the tested edges"):
        measure_latch_probe(_latch_waves(plan, [(0.0, 0.05), (1.0, 0.05)]), plan, False, True, TH, LATCH)


# clock gate

@pytest.mark.parametrize("ratio,passed", [(1.0999, True), (1.1001, False)])
def test_gclk_pulse_passes_up_to_the_pushout_of_its_rise_reference(ratio, passed):
    plan = _plan("statetable")
    t_clk, t_fall = _clock_edges(plan)
    r = measure_gate_probe(_gate_waves(plan, _pulse(t_clk + ratio * REF, t_fall + 30 * PS)), plan, TH, GATE)
    assert r["shape"] == "pulse" and r["gclk_rise_s"] == pytest.approx(ratio * REF, abs=FS)
    ok, margin = gate_judge(r, True, REF)
    assert ok == passed and margin == pytest.approx((1.1 - ratio) * REF, abs=FS)
    assert gate_outcome(r, True) == "captured"


@pytest.mark.parametrize("bump,shape,passed", [(0.179, "low", True), (0.181, "runt", False)])
def test_gclk_low_passes_while_gclk_stays_within_the_band(bump, shape, passed):
    plan = _plan("statetable", edge="fall")
    t_clk, _ = _clock_edges(plan)
    r = measure_gate_probe(_gate_waves(plan, _bump(0.0, bump, t_clk)), plan, TH, GATE)
    assert r["shape"] == shape and "gclk_rise_s" not in r
    assert gate_judge(r, False, REF) == (passed, None)
    assert gate_outcome(r, False) == ("captured" if passed else "unsettled")


def test_a_runt_gclk_pulse_fails_however_early_its_rise():
    plan = _plan("statetable")
    t_clk, t_fall = _clock_edges(plan)
    r = measure_gate_probe(_gate_waves(plan, _pulse(t_clk + 0.5 * REF, t_fall, top=1.5)), plan, TH, GATE)
    assert r["shape"] == "runt" and "gclk_rise_s" not in r
    assert gate_judge(r, True, REF) == (False, None)
    assert gate_outcome(r, True) == "unsettled"


def test_a_full_pulse_where_gclk_should_stay_low_fails():
    plan = _plan("statetable", edge="fall")
    t_clk, t_fall = _clock_edges(plan)
    r = measure_gate_probe(_gate_waves(plan, _pulse(t_clk + REF, t_fall + 30 * PS)), plan, TH, GATE)
    assert gate_judge(r, False, REF) == (False, None)
    assert gate_outcome(r, False) == "not_captured"


# missing and garbled waveforms

GARBLE = {
    "missing": lambda w, name: {k: v for k, v in w.items() if k != name},
    "nan": lambda w, name: {**w, name: np.where(np.arange(w[name].size) == 7, np.nan, w[name])},
    "short": lambda w, name: {**w, name: w[name][:-1]},
}


def _good(group):
    plan = _plan(group)
    if group == "latch":
        q = _swing(False, plan.t_d + REF, 20 * PS)
        return _latch_waves(plan, q), lambda w: measure_latch_probe(w, plan, False, True, TH, LATCH)
    t_clk, t_fall = _clock_edges(plan)
    return _gate_waves(plan, _pulse(t_clk + REF, t_fall + 30 * PS)), lambda w: measure_gate_probe(w, plan, TH, GATE)


@pytest.mark.parametrize("how", sorted(GARBLE))
@pytest.mark.parametrize("group,name", [("latch", "v(gate)"), ("statetable", "v(gclk)"), ("statetable", "v(gate)")])
def test_a_missing_or_garbled_enable_or_gclk_fails(group, name, how):
    w, measure = _good(group)
    measure(w)
    with pytest.raises(MeasureError, match=re.escape(name)) as err:
        measure(GARBLE[how](w, name))
    assert "\n" not in str(err.value)


# one-input delays

def test_follow_delays_and_transitions_are_the_hand_computed_ones():
    plan = level.follow_plan(10 * PS, 0.5e-15, TH)
    in_rise, in_fall = _mid(plan.d[1], plan.d[2]), _mid(plan.d[3], plan.d[4])
    out = [(0.0, 0.0), (in_rise + 12 * PS, 0.0), (in_rise + 62 * PS, VDD),
           (in_fall + 1 * PS, VDD), (in_fall + 81 * PS, 0.0)]
    r = measure_follow(_sample(plan.tstop, {"v(d)": plan.d, "v(q)": out}), plan, TH, ("v(d)", "v(q)"))
    assert r["cell_rise_s"] == pytest.approx(37 * PS, abs=FS)
    assert r["cell_fall_s"] == pytest.approx(41 * PS, abs=FS)
    assert r["rise_transition_s"] == pytest.approx(0.6 * 50 * PS, abs=FS)
    assert r["fall_transition_s"] == pytest.approx(0.6 * 80 * PS, abs=FS)


def test_an_output_that_does_not_follow_fails():
    plan = level.follow_plan(10 * PS, 0.5e-15, TH)
    with pytest.raises(MeasureError, match="did not rise after the input's rise"):
        measure_follow(_sample(plan.tstop, {"v(d)": plan.d, "v(q)": [(0.0, 0.0), (1.0, 0.0)]}), plan, TH,
                       ("v(d)", "v(q)"))
