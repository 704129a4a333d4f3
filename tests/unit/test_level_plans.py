"""Probe and history plans of the latch and the clock gate: edge order, signed offsets, quiet time."""

import numpy as np
import pytest

from lucidflop import cells
from lucidflop.measure import MeasureError, Thresholds, crossing_times
from lucidflop.sweep import level, waves
from lucidflop.sweep.flop import MARGIN_S, ProbeSpec
from lucidflop.sweep.states import level_states

TH = Thresholds(vdd=1.8)
VDD = 1.8
PS = 1e-12
FS = 1e-15
LOAD = 0.5e-15
SLEWS = [(10 * PS, 10 * PS), (500 * PS, 100 * PS)]  # (related, constrained)
OFFSETS = [("setup", 37.5 * PS), ("setup", -20 * PS), ("hold", 45 * PS), ("hold", -30 * PS)]


def _history(group, edge, start, held=True):
    return level.history_plan(group, edge, held, LOAD, TH, 2 * PS) if start == "history" else None


def _plan(group, kind, offset, edge, history=None, slews=SLEWS[0], clk_high_s=level.CLK_HIGH_S):
    return level.probe_plan(group, kind, offset, related_slew_s=slews[0], constrained_slew_s=slews[1], th=TH,
                            edge=edge, window_s=1e-9, tmax_s=2 * PS, history=history, clk_high_s=clk_high_s)


def _t50(points, direction, after=0.0):
    t, v = np.array(points).T
    times = crossing_times(t, v, TH.input_v(direction), direction)
    return times[times >= after]


def _at(points, t):
    tc, vc = np.array(points).T
    return float(np.interp(t, tc, vc))


def _check_order(plan, origin):
    """Every PWL time increases, and the tested edges start at or after EDGES_FROM_S past the origin."""
    for points in (plan.rel, plan.d):
        assert np.all(np.diff([t for t, _ in points]) > 0)
        assert all(t >= origin + waves.EDGES_FROM_S for t, _ in points if t > origin)
    assert plan.t_ready >= origin + waves.EDGES_FROM_S
    assert plan.t_ready == min(plan.rel_from, plan.d_from)


def _signed(kind, t_rel, t_d):
    return t_rel - t_d if kind == "setup" else t_d - t_rel


@pytest.mark.parametrize("start", ["snapshot", "history"])
@pytest.mark.parametrize("slews", SLEWS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind,offset", OFFSETS)
def test_latch_plan_puts_d_at_the_offset_from_gate_falling(kind, offset, edge, slews, start):
    history = _history("latch", edge, start)
    origin = 0.0 if history is None else history.tstop
    p = _plan("latch", kind, offset, edge, history, slews)
    _check_order(p, origin)
    (t_gate,), (t_d,) = _t50(p.rel, "fall", origin), _t50(p.d, edge, origin)
    assert _signed(kind, t_gate, t_d) == pytest.approx(offset, abs=FS)
    assert t_gate == pytest.approx(p.t_rel, abs=FS) and t_d == pytest.approx(p.t_d, abs=FS)
    assert _at(p.rel, origin) == VDD and p.rel[-1][1] == 0.0 and _t50(p.rel, "rise", origin).size == 0
    assert _at(p.d, origin) == (VDD if edge == "fall" else 0.0)
    if history is None:
        assert [v for _, v in p.rel] == [VDD, VDD, 0.0]
    else:
        assert p.rel[:len(history.rel)] == history.rel and p.d[:len(history.d)] == history.d


@pytest.mark.parametrize("start", ["snapshot", "history"])
@pytest.mark.parametrize("slews", SLEWS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind,offset", OFFSETS)
def test_clock_gate_plan_puts_the_enable_at_the_offset_from_clk_rising(kind, offset, edge, slews, start):
    history = _history("statetable", edge, start)
    origin = 0.0 if history is None else history.tstop
    p = _plan("statetable", kind, offset, edge, history, slews, clk_high_s=0.7e-9)
    _check_order(p, origin)
    (t_clk,), (t_fall,), (t_en,) = _t50(p.rel, "rise", origin), _t50(p.rel, "fall", origin), _t50(p.d, edge, origin)
    assert _signed(kind, t_clk, t_en) == pytest.approx(offset, abs=FS)
    assert t_fall - t_clk == pytest.approx(0.7e-9 + waves.ramp_s(slews[0], TH, "rise"), abs=FS)
    assert _at(p.rel, origin) == 0.0 and p.rel[-1][1] == 0.0
    if history is None:
        assert [v for _, v in p.rel] == [0.0, 0.0, VDD, VDD, 0.0]
    else:
        assert p.rel[:len(history.rel)] == history.rel and p.d[:len(history.d)] == history.d


@pytest.mark.parametrize("start", ["snapshot", "history"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_latch_reference_leaves_gate_open(edge, start):
    history = _history("latch", edge, start)
    origin = 0.0 if history is None else history.tstop
    p = _plan("latch", "setup", None, edge, history)
    assert p.t_rel is None
    _check_order(p, origin)
    assert all(_at(p.rel, t) == VDD for t in np.linspace(origin, p.tstop, 101))
    (t_d,) = _t50(p.d, edge, origin)
    assert t_d == pytest.approx(p.t_d, abs=FS)
    with pytest.raises(MeasureError, match="only a latch's reference"):
        _plan("statetable", "setup", None, edge)


@pytest.mark.parametrize("held", [False, True])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_history_captures_then_opens_and_ends_quiet_after_the_opening(edge, held):
    h = level.history_plan("latch", edge, held, LOAD, TH, 2 * PS)
    for points in (h.rel, h.d):
        assert np.all(np.diff([t for t, _ in points]) > 0)
    rises, falls = _t50(h.rel, "rise"), _t50(h.rel, "fall")
    assert rises.size == 2 and falls.size == 1 and rises[0] < falls[0] < rises[1]
    assert h.tstop == pytest.approx(rises[1] + waves.QUIET_S, abs=FS)

    # D holds the held level while GATE captures, and its old level when GATE opens
    assert _at(h.d, falls[0]) == (VDD if held else 0.0)
    assert _at(h.d, rises[1]) == (VDD if edge == "fall" else 0.0)


@pytest.mark.parametrize("held", [False, True])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_gate_history_captures_on_one_clock_pulse(edge, held):
    h = level.history_plan("statetable", edge, held, LOAD, TH, 2 * PS)
    (rise,), (fall,) = _t50(h.rel, "rise"), _t50(h.rel, "fall")
    assert rise < fall < h.tstop
    assert _at(h.d, rise) == (VDD if held else 0.0)
    assert _at(h.d, h.tstop) == (VDD if edge == "fall" else 0.0)


def test_enable_delay_plan_moves_d_midway_through_each_low_phase():
    p = level.enable_delay_plan(100 * PS, LOAD, TH)
    rises, falls = _t50(p.clk, "rise"), _t50(p.clk, "fall")
    (d_rise,), (d_fall,) = _t50(p.d, "rise"), _t50(p.d, "fall")
    assert rises.size == 3 and falls.size == 2
    assert d_rise == pytest.approx(0.5 * (falls[0] + rises[1]), abs=FS)
    assert d_fall == pytest.approx(0.5 * (falls[1] + rises[2]), abs=FS)
    assert rises[1] == pytest.approx(p.e2, abs=FS) and rises[2] == pytest.approx(p.e3, abs=FS)


def test_roles_edges_and_far_offsets_of_the_level_cells():
    latch, gate = cells.get("sky130_fd_sc_hd__dlxtp_1"), cells.get("sky130_fd_sc_hd__dlclkp_1")
    assert (level.roles(latch), level.related_edge(latch)) == (("GATE", "D", "Q"), "fall")
    assert (level.roles(gate), level.related_edge(gate)) == (("CLK", "GATE", "GCLK"), "rise")
    with pytest.raises(MeasureError, match="is a ff cell"):
        level.roles(cells.get("sky130_fd_sc_hd__dfxtp_1"))
    for cell, pin, way in ((latch, "D", "fall"), (gate, "GATE", "rise")):
        st = level_states(cell, pin, "setup", "fall")[0]
        spec = ProbeSpec(st, 500 * PS, 100 * PS, LOAD)
        ramps = waves.ramp_s(500 * PS, TH, way) + waves.ramp_s(100 * PS, TH, "fall")
        assert level.far_s(spec, TH) == pytest.approx(ramps + MARGIN_S, abs=FS)
