"""The retry ladder of a step that ngspice stopped with "Timestep too small" (no ngspice)."""

from pathlib import Path

import numpy as np
import pytest

from lucidflop import cells, kit
from lucidflop.measure import MeasureError
from lucidflop.spice import Cache, NgspiceError
from lucidflop.sweep.context import LADDER, METHOD, Context, TrapError, changed, stopped_at, unset_inputs

TRAN = "tran 2.000e-12 9.7160000000e-09 0 2.000e-12"
D_EDGE = "alter @vd[pwl] = [ 0.0000000000e+00 0 1.1882500000e-09 0 3.5447500000e-09 1.8 ]"
CLK_EDGE = "alter @vclk[pwl] = [ 0.0000000000e+00 0 5.9437500000e-09 0 7.7852500000e-09 1.8 ]"
STEP = [CLK_EDGE, D_EDGE, "alter cload_q = 5.000000e-16", TRAN]
INPUTS = ["alter @vclk[pwl] = [ 0 0 1 0 ]", "alter @vd[pwl] = [ 0 0 1 0 ]"]
STOP = ("'tran' failed: doAnalyses: TRAN:  Timestep too small; time = {t}, timestep = 2.5e-24: trouble with "
        "node \"vreset_b#branch\" | tran simulation(s) aborted")


def _error(what):
    return NgspiceError(what, Path("deck.sp"))


class FakeSession:
    """Stops the first `stops` steps with "Timestep too small", or with `other`; records every step."""

    deck_text = "* fake\n.end\n"

    def __init__(self, stops=0, other=None):
        self.stops = stops
        self.other = other
        self.calls = []

    def step(self, commands, vectors):
        self.calls.append(list(commands))
        if self.other is not None:
            raise _error(self.other)
        if len(self.calls) <= self.stops:
            raise _error(STOP.format(t=f"{len(self.calls)}.54475e-09"))
        t = np.linspace(0, 1e-9, 11)
        return {"time": t, vectors[0]: t}


def _ctx(**kw):
    return Context(cells.get("sky130_fd_sc_hd__dfxtp_1"), kit.corner("tt_025C_1v80"), "plain", **kw)


def _run(ctx, s, cache_dir, steps=STEP):
    return ctx.run(s, Cache(cache_dir), steps, ["v(q)"], lambda w: {"n": len(w["time"])}, readout="n", tested="d")


# -- the changes -------------------------------------------------------------------------------------------
def test_the_tested_edge_moves_1_fs_later_and_nothing_else():
    got = changed(STEP, "edge_1fs", "d")
    assert got[0] == CLK_EDGE and got[2:] == STEP[2:]
    assert got[1] == "alter @vd[pwl] = [ 0.0000000000e+00 0 1.1882510000e-09 0 3.5447510000e-09 1.8 ]"


def test_only_the_last_ramp_of_a_source_with_several_moves():
    pulse = "alter @vd[pwl] = [ 0 0 1e-09 0 1.1e-09 1.8 2e-09 1.8 2.1e-09 0 ]"
    got = changed([pulse, TRAN], "edge_1fs", "d")[0]
    assert got == ("alter @vd[pwl] = [ 0.0000000000e+00 0 1.0000000000e-09 0 1.1000000000e-09 1.8 "
                   "2.0000010000e-09 1.8 2.1000010000e-09 0 ]")


@pytest.mark.parametrize("change, tran", [("tmax_half", "tran 1.000e-12 9.7160000000e-09 0 1.000e-12"),
                                          ("tmax_quarter", "tran 5.000e-13 9.7160000000e-09 0 5.000e-13")])
def test_the_largest_step_is_halved_or_quartered_and_the_stimulus_kept(change, tran):
    got = changed(STEP, change, "d")
    assert got[:-1] == STEP[:-1] and got[-1] == tran


@pytest.mark.parametrize("steps, change, tested, message", [
    (STEP, "edge_1fs", "clear", "sets the tested source vclear 0 times"),
    ([D_EDGE, D_EDGE, TRAN], "edge_1fs", "d", "2 times"),
    (STEP, "gear", "d", "no change 'gear'"),
    (STEP[:-1], "tmax_half", "d", "ends with `tran"),
])
def test_a_change_that_cannot_be_made_fails(steps, change, tested, message):
    with pytest.raises(MeasureError, match=message):
        changed(steps, change, tested)


def test_a_source_that_holds_one_level_has_no_edge_to_move():
    assert changed(["alter @vd[pwl] = [ 0 1.8 1 1.8 ]", TRAN], "edge_1fs", "d") is None
    assert changed(["alter @vd[pwl] = [ 0.0000000000e+00 0 ]", TRAN], "edge_1fs", "d") is None


def test_the_ladder_passes_over_a_change_that_has_no_edge_to_move(tmp_path):
    held = ["alter @vclk[pwl] = [ 0 0 1 0 ]", "alter @vd[pwl] = [ 0 1.8 1 1.8 ]", TRAN]
    s = FakeSession(1)
    ctx = _ctx()
    assert _run(ctx, s, tmp_path, held) == {"n": 11}
    assert s.calls == [[METHOD] + held, [METHOD] + changed(held, "tmax_half", "d")]
    assert ctx.retries[0]["change"] == "tmax_half"


def test_stopped_at_reads_the_time_of_the_trap_and_nothing_else():
    assert stopped_at(_error(STOP.format(t="3.54475e-09"))) == pytest.approx(3.54475e-09)
    assert stopped_at(_error("'tran' failed: tran simulation(s) aborted")) is None


# -- the ladder in Context.run ------------------------------------------------------------------------------
def test_every_step_sets_its_method_first_and_keeps_its_own_tran(tmp_path):
    s = FakeSession()
    ctx = _ctx()
    assert _run(ctx, s, tmp_path) == {"n": 11}
    assert s.calls == [[METHOD] + STEP] and ctx.retries == []


@pytest.mark.parametrize("stops", [1, 2, 3])
def test_the_ladder_runs_in_its_fixed_order_and_records_the_change(tmp_path, stops):
    s = FakeSession(stops)
    ctx = _ctx()
    assert _run(ctx, s, tmp_path) == {"n": 11}
    expected = [[METHOD] + STEP] + [[METHOD] + changed(STEP, c, "d") for c in LADDER[:stops]]
    assert s.calls == expected
    assert ctx.retries == [{"change": LADDER[stops - 1],
                            "stopped_ns": [pytest.approx(k + 0.54475) for k in range(1, stops + 1)]}]


def test_a_step_stopped_under_every_change_raises_naming_each(tmp_path):
    s = FakeSession(len(LADDER) + 1)
    ctx = _ctx()
    with pytest.raises(TrapError, match="under each change of edge_1fs, tmax_half, tmax_quarter"):
        _run(ctx, s, tmp_path)
    assert len(s.calls) == len(LADDER) + 1 and ctx.retries == []


def test_any_other_failure_raises_at_once(tmp_path):
    s = FakeSession(other="'tran' failed: tran simulation(s) aborted")
    with pytest.raises(NgspiceError, match="aborted"):
        _run(_ctx(), s, tmp_path)
    assert len(s.calls) == 1


def test_a_cache_hit_repeats_the_change_and_its_record_without_the_stopped_step(tmp_path):
    first, again = FakeSession(2), FakeSession()
    a, b = _ctx(), _ctx()
    _run(a, first, tmp_path)
    assert _run(b, again, tmp_path) == {"n": 11}
    assert again.calls == [] and b.retries == a.retries


def test_a_forced_change_is_made_to_the_step_from_the_start(tmp_path):
    s = FakeSession()
    ctx = _ctx(force="tmax_half")
    _run(ctx, s, tmp_path)
    assert s.calls == [[METHOD] + changed(STEP, "tmax_half", "d")] and ctx.retries == []


# -- every step sets every input ------------------------------------------------------------------------
def test_unset_inputs_names_each_input_no_command_sets():
    sdf = cells.get("sky130_fd_sc_hd__sdfxtp_1")
    assert unset_inputs(sdf, INPUTS + [TRAN]) == ["SCD", "SCE"]
    assert unset_inputs(sdf, INPUTS + ["alter @vscd[pwl] = [ 0 0 1 0 ]", "alter @vsce[pwl] = [ 0 0 1 0 ]"]) == []
    assert unset_inputs(sdf, ["alter @vscdx[pwl] = [ 0 0 1 0 ]"]) == ["CLK", "D", "SCD", "SCE"]


def test_a_step_that_leaves_an_input_unset_fails_before_ngspice(tmp_path):
    s = FakeSession()
    with pytest.raises(MeasureError, match="leaves D as the step before set it"):
        _ctx().run(s, Cache(tmp_path), [INPUTS[0], TRAN], ["v(q)"], lambda w: {}, readout="n", tested="clk")
    assert s.calls == []




def test_a_stored_change_that_no_longer_runs_through_starts_the_ladder_again(tmp_path):
    _run(_ctx(), FakeSession(1), tmp_path)
    for entry in tmp_path.rglob("*.json"):  # keep only the ladder's record of the change
        if '"change"' not in entry.read_text():
            entry.unlink()
    again = FakeSession(1)
    ctx = _ctx()
    assert _run(ctx, again, tmp_path) == {"n": 11}
    assert again.calls == [[METHOD] + changed(STEP, "edge_1fs", "d"), [METHOD] + STEP]
    assert ctx.retries == []
