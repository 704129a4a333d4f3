"""A constraint probe's and a delay point's readout on synthetic waveforms (no ngspice)."""

import numpy as np
import pytest

from lucidflop import cells
from lucidflop.measure import MeasureError, Thresholds
from lucidflop.measure.readout import measure_delay, measure_probe
from lucidflop.sweep import flop, waves
from lucidflop.sweep.states import make_state

TH = Thresholds(vdd=1.8)
NAMES = ["v(clk)", "v(d)", "v(q)"]
SAMPLES = 400001
DFF = cells.get("sky130_fd_sc_hd__dfxtp_1")


def _ramp(t, start, v0, v1, ramp=20e-12):
    return v0 + (v1 - v0) * np.clip((t - start) / ramp, 0.0, 1.0)


def _q(t, t_switch, start_high, ramp=20e-12):
    """Q leaves its starting rail with a straight ramp whose 50% point is t_switch."""
    v0, v1 = (1.8, 0.0) if start_high else (0.0, 1.8)
    return _ramp(t, t_switch - ramp / 2, v0, v1, ramp)


def _waves(plan, q):
    t = np.linspace(0, plan.tstop, SAMPLES)
    clk = np.interp(t, [p[0] for p in plan.clk], [p[1] for p in plan.clk])
    d = np.interp(t, [p[0] for p in plan.d], [p[1] for p in plan.d])
    return {"time": t, "v(clk)": clk, "v(d)": d, "v(q)": q(t)}


def _plan(state, offset):
    return waves.constraint_plan(state.kind, offset, related_slew_s=10e-12, constrained_slew_s=10e-12,
                                 load_f=0.5e-15, th=TH, d_edge=state.edge, start_q_high=state.start_q_high,
                                 window_s=1e-9, tmax_s=2e-12)


def _probe(w, plan, state):
    return measure_probe(w, plan, state.kind, state.edge, state.start_q_high, state.captured_high, TH, NAMES)


def _step(plan):
    return plan.tstop / (SAMPLES - 1)


def _held(plan, start_high, after):
    """Q at its starting rail up to the tested clock edge, then `after`."""
    rail = 1.8 if start_high else 0.0
    return lambda t: np.where(t < plan.t_clk, rail, after(t))


@pytest.mark.parametrize("kind,edge,start_high,offset", [
    ("setup", "rise", False, 50e-12), ("setup", "fall", True, 50e-12),
    ("hold", "rise", True, 50e-12), ("hold", "fall", False, 50e-12),
])
def test_a_capture_gives_clk_q_d_q_and_q_settle(kind, edge, start_high, offset):
    state = make_state(DFF, "D", kind, edge, start_high, {})
    assert state.q_moves
    plan = _plan(state, offset)
    w = _waves(plan, _held(plan, start_high, lambda t: _q(t, plan.t_clk + 180e-12, start_high)))
    r = _probe(w, plan, state)
    assert r["outcome"] == "captured" and "still" not in r
    assert r["clk_q_s"] == pytest.approx(180e-12, abs=2e-15)
    assert r["delta_s"] == pytest.approx(offset if kind == "setup" else -offset, abs=2e-15)
    # D-Q = delta + clk-Q, each side measured on its own waveform
    assert r["d_q_s"] == pytest.approx(r["delta_s"] + r["clk_q_s"], abs=1e-21)
    # the 20 ps ramp starts 170 ps after CLK and enters the 10% band at 90% of its swing
    assert r["q_settle_s"] == pytest.approx(170e-12 + 0.9 * 20e-12, abs=_step(plan) + 2e-15)


def test_q_settle_counts_the_last_entry_into_the_band():
    state = make_state(DFF, "D", "setup", "rise", False, {})
    plan = _plan(state, 50e-12)

    # after the capture Q dips to 1.4 V (a 20 ps fall and a 20 ps rise from 300 ps)
    def q(t):
        up = _q(t, plan.t_clk + 180e-12, False)
        dip = _ramp(t, plan.t_clk + 300e-12, 0.0, 0.4) - _ramp(t, plan.t_clk + 320e-12, 0.0, 0.4)
        return up - dip

    r = _probe(_waves(plan, _held(plan, False, q)), plan, state)
    assert r["outcome"] == "captured"
    assert r["clk_q_s"] == pytest.approx(180e-12, abs=2e-15)
    # back up through 1.62 V: 320 ps + 20 ps * (1.62 - 1.4) / 0.4
    assert r["q_settle_s"] == pytest.approx(331e-12, abs=_step(plan) + 2e-15)


def test_not_captured_and_unsettled_are_returned():
    state = make_state(DFF, "D", "setup", "rise", False, {})
    plan = _plan(state, -50e-12)
    r = _probe(_waves(plan, lambda t: np.zeros_like(t)), plan, state)
    assert r["outcome"] == "not_captured" and r["q_end_v"] == 0.0
    assert not {"clk_q_s", "d_q_s", "q_settle_s", "still"} & set(r)

    r = _probe(_waves(plan, _held(plan, False, lambda t: np.full_like(t, 0.9))), plan, state)
    assert r["outcome"] == "unsettled" and r["q_end_v"] == pytest.approx(0.9)
    assert r["delta_s"] == pytest.approx(-50e-12, abs=2e-15)
    assert not {"clk_q_s", "d_q_s", "q_settle_s", "still"} & set(r)


def test_q_at_the_wrong_rail_before_the_tested_edge_fails():
    state = make_state(DFF, "D", "setup", "rise", False, {})
    plan = _plan(state, 50e-12)
    with pytest.raises(MeasureError, match="before the tested edges"):
        _probe(_waves(plan, lambda t: np.full_like(t, 1.8)), plan, state)


@pytest.mark.parametrize("off_v,refused", [(0.017, False), (0.0179, False), (0.0181, True), (0.02, True)])
@pytest.mark.parametrize("start_high", [False, True])
def test_starting_q_must_sit_within_one_percent_of_its_rail(off_v, refused, start_high):
    # 1% of 1.8 V is 0.018 V
    state = make_state(DFF, "D", "setup", "fall" if start_high else "rise", start_high, {})
    plan = _plan(state, 50e-12)
    start = 1.8 - off_v if start_high else off_v
    end = 0.0 if start_high else 1.8
    w = _waves(plan, lambda t: np.where(t < plan.t_clk + 100e-12, start, end))
    if refused:
        with pytest.raises(MeasureError, match="more than 1% of VDD"):
            _probe(w, plan, state)
    else:
        assert _probe(w, plan, state)["outcome"] == "captured"


def test_a_still_probe_sees_a_glitch_and_an_unsettled_end():
    # hold of D rise with Q starting at 0: Q must stay within 10% of 0
    state = make_state(DFF, "D", "hold", "rise", False, {})
    assert not state.q_moves
    plan = _plan(state, 20e-12)

    flat = _probe(_waves(plan, lambda t: np.zeros_like(t)), plan, state)
    assert flat["outcome"] == "captured" and flat["still"] == 1 and "clk_q_s" not in flat

    bump = lambda t: 0.5 * np.exp(-(((t - plan.t_clk - 100e-12) / 20e-12) ** 2))  # noqa: E731
    glitch = _probe(_waves(plan, bump), plan, state)
    assert glitch["outcome"] == "captured" and glitch["still"] == 0

    unsettled = _probe(_waves(plan, _held(plan, False, lambda t: np.full_like(t, 0.9))), plan, state)
    assert unsettled["outcome"] == "unsettled" and unsettled["still"] == 0

    flipped = _probe(_waves(plan, _held(plan, False, lambda t: _q(t, plan.t_clk + 180e-12, False))), plan, state)
    assert flipped["outcome"] == "not_captured" and flipped["still"] == 0
    assert flipped["clk_q_s"] == pytest.approx(180e-12, abs=2e-15)


def test_delay_point_measure_and_its_failures():
    plan = waves.delay_plan(10e-12, 0.5e-15, TH)

    def q(t):
        up = _q(t, plan.e2 + 170e-12, False)
        return np.where(t < plan.e3, up, _q(t, plan.e3 + 150e-12, True))

    r = measure_delay(_waves(plan, q), plan, TH, NAMES)
    assert r["cell_rise_s"] == pytest.approx(170e-12, abs=2e-15)
    assert r["cell_fall_s"] == pytest.approx(150e-12, abs=2e-15)
    assert r["rise_transition_s"] == pytest.approx(0.6 * 20e-12, rel=1e-2)
    assert r["fall_transition_s"] == pytest.approx(0.6 * 20e-12, rel=1e-2)
    with pytest.raises(MeasureError, match="did not settle|starting rail"):
        measure_delay(_waves(plan, lambda t: np.zeros_like(t)), plan, TH, NAMES)


# -- the slowest data path of a delay point ---------------------------------------------------------------
def test_each_table_takes_its_slowest_path_in_both_orders():
    a = {"cell_rise_s": 171e-12, "cell_fall_s": 150e-12, "rise_transition_s": 14.8e-12}
    b = {"cell_rise_s": 168e-12, "cell_fall_s": 150.2e-12, "rise_transition_s": 14.7e-12}
    for each in ({"D SCD=0 SCE=0": a, "SCD D=0 SCE=1": b}, {"SCD D=0 SCE=1": b, "D SCD=0 SCE=0": a}):
        got = flop.slowest_path(each)
        assert got["cell_rise_s"] == 171e-12 and got["cell_fall_s"] == 150.2e-12
        assert got["slowest"] == {"cell_rise": "D SCD=0 SCE=0", "cell_fall": "SCD D=0 SCE=1",
                                  "rise_transition": "D SCD=0 SCE=0"}
        assert got["side_states"] == each
    tie = flop.slowest_path({"b": {"cell_rise_s": 1.0}, "a": {"cell_rise_s": 1.0}})
    assert tie["slowest"] == {"cell_rise": "a"}
    with pytest.raises(MeasureError, match="share no delay figure"):
        flop.slowest_path({"a": {"cell_rise_s": 1.0}, "b": {"cell_fall_s": 1.0}})
