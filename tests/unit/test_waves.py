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


def _plan(kind, offset, d_edge="rise", start_q_high=False, *, load=0.5e-15, related=10e-12, constrained=10e-12,
          window=1e-9, tmax=2e-12, place_for=None, from_snapshot=False, clock_idle=False):
    return waves.constraint_plan(kind, offset, related_slew_s=related, constrained_slew_s=constrained,
                                 load_f=load, th=TH, d_edge=d_edge, start_q_high=start_q_high, window_s=window,
                                 tmax_s=tmax, place_for_s=place_for, from_snapshot=from_snapshot,
                                 clock_idle=clock_idle)


def _signed_offset(plan, kind, d_edge):
    t, c = _wave(plan.clk)
    t2, d = _wave(plan.d)
    t_clk = t50_input(t, c, TH, "rise", after=plan.clk[-2][0])
    t_d = t50_input(t2, d, TH, d_edge, after=plan.d[-2][0])
    return (t_clk - t_d if kind == "setup" else t_d - t_clk), t_clk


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
    for start_q_high in (False, True):
        p = _plan(kind, offset, d_edge, start_q_high, constrained=1.5e-9, window=3e-9)
        signed, t_clk = _signed_offset(p, kind, d_edge)
        assert signed == pytest.approx(offset, abs=1e-15)
        assert t_clk == pytest.approx(p.t_clk, abs=1e-15)
        assert p.tmax == 2e-12

        # D holds the first edge's value at the first clock edge
        t2, d = _wave(p.d)
        assert (d[np.searchsorted(t2, p.clk[1][0])] > 0.9) == start_q_high

        # both pins sit at their old levels up to t_ready
        assert p.t_ready == min(p.clk[-2][0], p.d[-2][0])
        t, c = _wave(p.clk)
        before = t <= p.t_ready
        assert np.all(c[before & (t >= p.clk[4][0])] == 0.0)
        old = 1.8 if d_edge == "fall" else 0.0
        assert np.all(d[(t2 <= p.t_ready) & (t2 >= p.d[-3][0])] == old)


@pytest.mark.parametrize("kind,offset", [("setup", -300e-12), ("setup", 20e-12), ("setup", 800e-12),
                                          ("hold", -300e-12), ("hold", 0.0), ("hold", 40e-12)])
@pytest.mark.parametrize("d_edge", ["rise", "fall"])
def test_a_history_probe_is_the_snapshot_probe_after_the_history(kind, offset, d_edge):
    for start_q_high in (False, True):
        hist = _plan(kind, offset, d_edge, start_q_high, constrained=1.5e-9, window=3e-9)
        snap = _plan(kind, offset, d_edge, start_q_high, constrained=1.5e-9, window=3e-9, from_snapshot=True)
        end = waves.history_plan(d_edge, start_q_high, 0.5e-15, TH, 2e-12).tstop
        assert hist.t_clk - end == pytest.approx(snap.t_clk, abs=2e-15)
        assert hist.t_d - end == pytest.approx(snap.t_d, abs=2e-15)
        assert hist.tstop - end == pytest.approx(snap.tstop, abs=2e-15)
        e1 = hist.clk[1][0] + 0.5 * (hist.clk[2][0] - hist.clk[1][0])
        assert end >= e1 + waves.QUIET_S - 1e-15


def test_a_lead_moves_the_edge_and_a_late_d_moves_the_end():
    near, far = _plan("setup", 20e-12), _plan("setup", 2.5e-9)
    assert near.t_clk < far.t_clk and near.tstop < far.tstop
    # hold's far offset puts D after CLK: CLK comes no later, the end moves out
    near, far = _plan("hold", 0.0), _plan("hold", 800e-12)
    assert far.t_clk <= near.t_clk and near.tstop < far.tstop


@pytest.mark.parametrize("kind,offset,place_for", [("setup", 20e-12, 2.5e-9), ("hold", -20e-12, -2.5e-9)])
def test_a_plan_placed_for_the_far_offset_keeps_the_offset_and_clocks_later(kind, offset, place_for):
    own = _plan(kind, offset)
    placed = _plan(kind, offset, place_for=place_for)
    assert _signed_offset(placed, kind, "rise")[0] == pytest.approx(offset, abs=1e-15)
    assert placed.t_clk > own.t_clk
    assert _plan(kind, offset, place_for=offset) == own


@pytest.mark.parametrize("kind,offset,place_for", [("setup", 20e-12, 19.99e-12), ("hold", -20e-12, -19.99e-12)])
def test_a_placement_with_less_lead_than_the_offset_is_refused(kind, offset, place_for):
    with pytest.raises(MeasureError, match="leaves no room"):
        _plan(kind, offset, place_for=place_for)


@pytest.mark.parametrize("window,tmax", [(0.0, 2e-12), (-1e-9, 2e-12), (1e-9, 0.0), (1e-9, -2e-12)])
def test_constraint_plan_refuses_a_window_or_step_that_is_not_positive(window, tmax):
    with pytest.raises(MeasureError, match="must be positive"):
        _plan("setup", 20e-12, window=window, tmax=tmax)


def test_constraint_plan_refuses_an_unknown_kind():
    with pytest.raises(MeasureError, match="kind"):
        _plan("early", 0.0)
    with pytest.raises(MeasureError, match="kind"):
        _plan("late", 0.0, place_for=0.0)


@pytest.mark.parametrize("kind,offset", [("setup", 20e-12), ("setup", 800e-12), ("hold", 0.0), ("hold", -500e-12)])
def test_the_first_capture_gets_more_time_at_a_larger_load(kind, offset):
    settle = []
    for load in (0.5e-15, 5e-15, 50e-15, 0.2e-12):
        p = _plan(kind, offset, load=load)
        t, c = _wave(p.clk, 400001)
        e1 = t50_input(t, c, TH, "rise")
        assert p.t_ready - e1 >= waves.capture_settle_s(load)
        settle.append(p.t_ready - e1)
    # the quiet time covers the small loads, the capture's own settle the largest
    assert settle == sorted(settle) and settle[0] == settle[1] < settle[-1]


def test_delay_plan_edges_are_a_half_period_from_every_d_move():
    p = waves.delay_plan(1.5e-9, 0.162e-12, TH)
    t, c = _wave(p.clk, 400001)
    rises = [t50_input(t, c, TH, "rise", after=a) for a in (0.0, p.e2 - p.half, p.e3 - p.half)]
    assert rises[1] == pytest.approx(p.e2, abs=1e-14) and rises[2] == pytest.approx(p.e3, abs=1e-14)
    d_moves = [x[0] for x in p.d[1:]]
    for e in rises:
        assert min(abs(e - m) for m in d_moves) >= p.half - 2 * waves.ramp_s(1.5e-9, TH, "rise")
    assert p.tstop == pytest.approx(p.e3 + p.half)


def test_delay_tmax_steps_up_at_9_ff():
    assert waves.tmax_s(0.5e-15) == 2e-12 and waves.tmax_s(8.99e-15) == 2e-12
    assert waves.tmax_s(9e-15) == 4e-12 and waves.tmax_s(0.162e-12) == 4e-12
    assert waves.delay_plan(10e-12, 0.5e-15, TH).tmax == 2e-12
    assert waves.delay_plan(10e-12, 0.5e-15, TH, tmax=1e-12).tmax == 1e-12


@pytest.mark.parametrize("slew", [0.01e-9, 0.5e-9, 1.5e-9])
@pytest.mark.parametrize("kind,offset", [("setup", 50e-12), ("setup", -2e-9), ("hold", 2e-9), ("hold", -0.6e-9)])
def test_first_d_move_ends_before_the_tested_clock_ramp_starts(slew, kind, offset):
    # Q starts high and the tested edge is a rise, so D must fall to its old level after E1
    p = waves.constraint_plan(kind, offset, related_slew_s=slew, constrained_slew_s=slew, load_f=0.5e-15, th=TH,
                              d_edge="rise", start_q_high=True, window_s=0.4e-9, tmax_s=2e-12)
    clk_low = p.clk[4][0]
    move_end = p.d[2][0]
    clk_start = p.clk[-2][0]
    assert clk_start >= clk_low + 100e-12 - 1e-18
    assert clk_start >= move_end + 50e-12 - 1e-18
    assert p.d[-2][0] >= move_end + 50e-12 - 1e-18


def test_every_pwl_corner_and_tstop_sits_on_the_femtosecond_grid():
    for kind, offset in (("setup", 1/3 * 1e-10), ("hold", -1.15e-9)):
        p = waves.constraint_plan(kind, offset, related_slew_s=0.255e-9, constrained_slew_s=0.255e-9, load_f=1.3e-15,
                                  th=TH, d_edge="rise", start_q_high=True, window_s=1.451e-9, tmax_s=2e-12)
        d = waves.delay_plan(0.0230506e-9, 0.00131045e-12, TH)
        for t in [x[0] for x in p.clk + p.d + d.clk + d.d] + [p.tstop, d.tstop]:
            assert abs(t / 1e-15 - round(t / 1e-15)) < 1e-6


@pytest.mark.parametrize("release,like", [("recovery", "setup"), ("removal", "hold")])
def test_a_release_is_placed_as_setup_or_hold(release, like):
    for offset in (-40e-12, 30e-12):
        assert _plan(release, offset, from_snapshot=True) == _plan(like, offset, from_snapshot=True)


def test_an_idle_clock_history_has_no_clock_edge_before_the_tested_one():
    idle = waves.history_plan("rise", False, 0.5e-15, TH, 2e-12, clock_idle=True)
    clocked = waves.history_plan("rise", False, 0.5e-15, TH, 2e-12)
    assert [v for _, v in idle.clk] == [0.0] * len(idle.clk) and len(clocked.clk) == 5
    assert idle.tstop == clocked.tstop and idle.d == clocked.d
    probe = _plan("removal", 100e-12, clock_idle=True)
    assert len(probe.clk) == 3  # the tested edge alone


# -- a first capture through other levels --------------------------------------------------------------
def test_history_moves_the_side_pins_held_elsewhere_with_the_tested_pin():
    plain = waves.history_plan("rise", False, 0.5e-15, TH, 2e-12)
    loaded = waves.history_plan("rise", False, 0.5e-15, TH, 2e-12, first_pin_high=True, first_side=(("D", False),))
    assert plain.sides == () and plain.d == [(0.0, 0.0)]  # the tested pin already sits at its old level
    # DE starts high, D low: E1 loads Q=0; then DE falls to its old level and D rises, at once
    assert loaded.d[0][1] == TH.vdd and loaded.d[-1][1] == 0.0
    ((pin, d_points),) = loaded.sides
    assert pin == "D" and d_points[0][1] == 0.0 and d_points[-1][1] == TH.vdd
    assert d_points[1][0] == loaded.d[1][0]  # both ramps start together
    assert loaded.tstop >= plain.tstop
    # the probe from the whole history places its preamble the same way
    probe = waves.constraint_plan("setup", 0.1e-9, related_slew_s=10e-12, constrained_slew_s=10e-12, load_f=0.5e-15,
                                  th=TH, d_edge="rise", start_q_high=False, window_s=1e-9, tmax_s=2e-12,
                                  first_pin_high=True, first_side=(("D", False),))
    assert probe.d[:3] == loaded.d[:3]
