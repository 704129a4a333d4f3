"""Reference, search and worst state of a constraint point over a stand-in probe (no ngspice)."""

from types import SimpleNamespace

import numpy as np
import pytest

from lucidflop import cells
from lucidflop.measure import MeasureError, Thresholds
from lucidflop.measure.readout import measure_delay
from lucidflop.sweep import flop, waves
from lucidflop.sweep.states import make_state

PS = 1e-12
TH = Thresholds(vdd=1.8)
DFF = cells.get("sky130_fd_sc_hd__dfxtp_1")
CTX = SimpleNamespace(cell=SimpleNamespace(degrade_pct=10.0), th=TH)
MOVES = make_state(DFF, "D", "setup", "rise", False, {})
STILL = make_state(DFF, "D", "setup", "rise", True, {})
REF = flop.Reference(clk_q_s=150 * PS, q_settle_s=40 * PS, offset_s=400 * PS)


def _spec(state):
    return flop.ProbeSpec(state, 10e-12, 10e-12, 0.5e-15)


def _readout(state, offset):
    """Passes from 50 ps, unsettled from 40 ps, Q left where it started below."""
    if offset >= 50 * PS:
        if state.q_moves:
            return {"outcome": "captured", "clk_q_s": 150 * PS, "d_q_s": 150 * PS + offset, "q_end_v": 1.8}
        return {"outcome": "captured", "still": 1, "q_end_v": 1.8}
    if offset >= 40 * PS:
        return {"outcome": "unsettled", "q_end_v": 0.9, **({} if state.q_moves else {"still": 0})}
    if state.q_moves:
        return {"outcome": "not_captured", "q_end_v": 0.0}
    return {"outcome": "not_captured", "clk_q_s": 160 * PS, "d_q_s": 160 * PS + offset, "q_end_v": 0.0,
            "still": 0}


class _Probe:
    """Stands in for flop.probe; answers from `readout(spec, offset)` and keeps every call."""

    def __init__(self, readout):
        self.readout = readout
        self.calls = []

    def __call__(self, ctx, session, cache, spec, offset_s):
        self.calls.append((spec, offset_s))
        return self.readout(spec, offset_s)


def _by_call(readouts):
    """A probe answering with the given readouts in turn, whatever the offset."""
    answers = iter(readouts)
    return _Probe(lambda spec, offset: next(answers))


def _moved(clk_q, q_settle=40 * PS):
    return {"outcome": "captured", "clk_q_s": clk_q, "d_q_s": clk_q + 400 * PS, "q_settle_s": q_settle,
            "q_end_v": 1.8}


# search

@pytest.mark.parametrize("state", [MOVES, STILL], ids=["q_moves", "q_still"])
def test_search_solves_the_edge_counting_unsettled_probes_as_failing(monkeypatch, state):
    fake = _Probe(lambda spec, offset: _readout(spec.state, offset))
    monkeypatch.setattr(flop, "probe", fake)
    res = flop.search(CTX, None, None, _spec(state), ref=REF)

    assert res.fail_offset_s < 50 * PS <= res.value_s
    assert res.value_s - res.fail_offset_s <= 0.1 * PS + 1e-24
    assert res.criterion == state.criterion and res.reference is REF
    assert res.reference_probes == 0 and res.probes == len(fake.calls) == len(res.rows)
    assert res.clk_q_s == (150 * PS if state.q_moves else None)
    unsettled = [row for row in res.rows if row.outcome == "unsettled"]
    assert unsettled and all(row.passed is False for row in unsettled)
    assert all(spec.window_s == REF.window_s for spec, _ in fake.calls)


def test_search_fails_a_capture_past_the_pushout_limit(monkeypatch):
    # clk-Q 165.1 ps lies just past 150 ps * 1.1 below 60 ps
    def readout(spec, offset):
        if 50 * PS <= offset < 60 * PS:
            return {"outcome": "captured", "clk_q_s": 165.1 * PS, "q_end_v": 1.8}
        return _readout(spec.state, offset)

    monkeypatch.setattr(flop, "probe", _Probe(readout))
    res = flop.search(CTX, None, None, _spec(MOVES), ref=REF)
    assert res.fail_offset_s < 60 * PS <= res.value_s


# reference

def test_reference_returns_when_two_far_offsets_agree_to_a_tenth_of_a_picosecond(monkeypatch):
    # at 250 ps the float difference of the last two stays at or below 0.1 ps (at 150 ps it does not)
    fake = _by_call([_moved(260 * PS), _moved(250 * PS), _moved(250 * PS + 0.1 * PS, 90 * PS)])
    monkeypatch.setattr(flop, "probe", fake)
    rows = []
    ref = flop.reference(CTX, None, None, _spec(MOVES), rows)
    assert ref.clk_q_s == 250 * PS + 0.1 * PS and ref.q_settle_s == 90 * PS
    assert len(rows) == len(fake.calls) == 3
    far = flop.far_s(_spec(MOVES), TH)
    assert [offset for _, offset in fake.calls] == pytest.approx([far, far + 0.5e-9, far + 1e-9])
    assert all(spec.window_s is None and spec.place_for_s is None for spec, _ in fake.calls)


def test_reference_of_a_still_state_probes_below_the_floor(monkeypatch):
    fake = _by_call([_moved(200 * PS), _moved(200 * PS)])
    monkeypatch.setattr(flop, "probe", fake)
    flop.reference(CTX, None, None, _spec(STILL), [])
    floor = flop.floor_s(_spec(STILL), TH)
    assert [offset for _, offset in fake.calls] == pytest.approx([floor, floor - 0.5e-9])


def test_reference_refuses_a_clk_q_that_keeps_moving(monkeypatch):
    monkeypatch.setattr(flop, "probe", _by_call([_moved((250 + 0.11 * k) * PS) for k in range(4)]))
    rows = []
    with pytest.raises(MeasureError, match="still moves"):
        flop.reference(CTX, None, None, _spec(MOVES), rows)
    assert len(rows) == 4

    monkeypatch.setattr(flop, "probe", _by_call([_moved((300 - 20 * k) * PS) for k in range(4)]))
    with pytest.raises(MeasureError, match="still moves"):
        flop.reference(CTX, None, None, _spec(MOVES), [])


def test_reference_refuses_an_unsettled_far_probe(monkeypatch):
    monkeypatch.setattr(flop, "probe", _by_call([_moved(250 * PS), {"outcome": "unsettled", "q_end_v": 0.9}]))
    with pytest.raises(MeasureError, match="does not move.*unsettled"):
        flop.reference(CTX, None, None, _spec(MOVES), [])


def test_search_without_a_reference_takes_its_own(monkeypatch):
    def readout(spec, offset):
        if spec.window_s is None:
            return _moved(150 * PS, 40 * PS)
        return _readout(spec.state, offset)

    fake = _Probe(readout)
    monkeypatch.setattr(flop, "probe", fake)
    res = flop.search(CTX, None, None, _spec(MOVES))
    assert (res.reference.clk_q_s, res.reference.q_settle_s) == (150 * PS, 40 * PS)
    assert res.reference_probes == 2 and res.probes == len(fake.calls) - 2
    assert res.fail_offset_s < 50 * PS <= res.value_s


def test_reference_window_takes_the_longer_of_its_two_rules():
    assert flop.Reference(150 * PS, 100 * PS, 0.0).window_s == pytest.approx(300 * PS)
    assert flop.Reference(150 * PS, 200 * PS, 0.0).window_s == pytest.approx(350 * PS)


# worst state

def test_worst_of_takes_the_larger_in_either_order():
    a = flop.ConstraintResult(MOVES, MOVES.criterion, -30 * PS, REF, 150 * PS, 10, 2)
    b = flop.ConstraintResult(STILL, STILL.criterion, -25 * PS, REF, None, 10, 2)
    assert flop.worst_of([a, b]) is b and flop.worst_of([b, a]) is b
    with pytest.raises(MeasureError, match="no constraint result"):
        flop.worst_of([])


def test_solve_point_searches_every_state_and_names_the_worst(monkeypatch):
    def readout(spec, offset):
        if spec.window_s is None:
            return _moved(150 * PS)
        edge = 50 * PS if spec.state.q_moves else 30 * PS
        return _readout(spec.state, offset + 50 * PS - edge)

    monkeypatch.setattr(flop, "probe", _Probe(readout))
    ctx = SimpleNamespace(cell=DFF, th=TH)
    point = flop.solve_point(ctx, None, None, "D", "setup", "rise", 10e-12, 10e-12, 0.5e-15)
    assert [r.state for r in point.results] == [MOVES, STILL]
    assert point.worst.state == MOVES
    assert point.results[1].fail_offset_s < 30 * PS <= point.results[1].value_s


# delay runs

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_measure_delay_refuses_q_ending_mid_swing(edge):
    plan = waves.delay_plan(10e-12, 0.5e-15, TH)
    t = np.linspace(0, plan.tstop, 400001)
    clk = np.interp(t, [p[0] for p in plan.clk], [p[1] for p in plan.clk])
    d = np.interp(t, [p[0] for p in plan.d], [p[1] for p in plan.d])
    if edge == "rise":
        q = np.where(t < plan.e2 + 170e-12, 0.0, 0.9)
    else:
        q = np.where(t < plan.e2 + 170e-12, 0.0, np.where(t < plan.e3 + 150e-12, 1.8, 0.9))
    with pytest.raises(MeasureError, match="did not settle"):
        measure_delay({"time": t, "v(clk)": clk, "v(d)": d, "v(q)": q}, plan, TH, ["v(clk)", "v(d)", "v(q)"])


def test_constraint_tmax_is_2_ps_at_every_slew_unless_given():
    for rs, cs in ((0.01e-9, 0.01e-9), (0.5e-9, 0.5e-9), (1.5e-9, 0.01e-9), (1.5e-9, 1.5e-9)):
        assert flop.constraint_tmax_s(rs, cs) == 2e-12
    st = make_state(cells.get("sky130_fd_sc_hd__dfxtp_1"), "D", "setup", "rise", False, {})
    assert flop.ProbeSpec(st, 0.5e-9, 0.5e-9, 1e-15).tmax == 2e-12
    assert flop.ProbeSpec(st, 0.5e-9, 0.5e-9, 1e-15, tmax_s=1e-12).tmax == 1e-12
