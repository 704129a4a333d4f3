"""The one retry of a step that ngspice stopped at its own tstop (no ngspice)."""

from pathlib import Path

import numpy as np
import pytest

from lucidflop import cells, kit
from lucidflop.measure import MeasureError
from lucidflop.spice import Cache, NgspiceError
from lucidflop.sweep.context import Context, corner_trap, past_tstop_trap, unset_inputs

TRAN = "tran 2.000e-12 5.4433330000e-09 0 2.000e-12"
INPUTS = ["alter @vclk[pwl] = [ 0 0 1 0 ]", "alter @vd[pwl] = [ 0 0 1 0 ]"]
AT_TSTOP = "'tran' failed: doAnalyses: TRAN:  Timestep too small; time = 5.44333e-09, timestep = 2.5e-24"
MID_RUN = "'tran' failed: doAnalyses: TRAN:  Timestep too small; time = 1.69267e-09, timestep = 2.5e-24"


def _error(what):
    return NgspiceError(what, Path("deck.sp"))


def test_a_stop_at_tstop_gives_the_commands_with_tstop_1_ps_later():
    got = past_tstop_trap(_error(AT_TSTOP), ["alter cload_q = 5e-16", TRAN])
    assert got[0] == "alter cload_q = 5e-16"
    assert got[1] == "tran 2.000e-12 5.4443330000e-09 0 2.000e-12"


@pytest.mark.parametrize("what, commands", [
    (MID_RUN, [TRAN]),
    ("'tran' failed: tran simulation(s) aborted", [TRAN]),
    (AT_TSTOP, ["alter cload_q = 5e-16"]),
    (AT_TSTOP, []),
])
def test_other_failures_are_not_retried(what, commands):
    assert past_tstop_trap(_error(what), commands) is None


class FakeSession:
    deck_text = "* fake\n.end\n"

    def __init__(self, fail_first):
        self.fail_first = fail_first
        self.calls = []

    def step(self, commands, vectors):
        self.calls.append(list(commands))
        if self.fail_first and len(self.calls) == 1:
            raise _error(self.fail_first)
        t = np.linspace(0, 1e-9, 11)
        return {"time": t, vectors[0]: t}


def _ctx():
    return Context(cells.get("sky130_fd_sc_hd__dfxtp_1"), kit.corner("tt_025C_1v80"), "plain")


def test_run_retries_once_past_the_trap_and_stores_the_longer_run(tmp_path):
    s = FakeSession(AT_TSTOP)
    value = _ctx().run(s, Cache(tmp_path), INPUTS + [TRAN], ["v(q)"], lambda w: {"n": len(w["time"])}, readout="n")
    assert value == {"n": 11}
    assert [c[-1] for c in s.calls] == [TRAN, "tran 2.000e-12 5.4443330000e-09 0 2.000e-12"]


def test_run_raises_any_other_failure(tmp_path):
    s = FakeSession(MID_RUN)
    with pytest.raises(NgspiceError, match="1.69267e-09"):
        _ctx().run(s, Cache(tmp_path), INPUTS + [TRAN], ["v(q)"], lambda w: {"n": len(w["time"])}, readout="n")
    assert len(s.calls) == 1


# -- every step sets every input ------------------------------------------------------------------------
def test_unset_inputs_names_each_input_no_command_sets():
    sdf = cells.get("sky130_fd_sc_hd__sdfxtp_1")
    assert unset_inputs(sdf, INPUTS + [TRAN]) == ["SCD", "SCE"]
    assert unset_inputs(sdf, INPUTS + ["alter @vscd[pwl] = [ 0 0 1 0 ]", "alter @vsce[pwl] = [ 0 0 1 0 ]"]) == []
    assert unset_inputs(sdf, ["alter @vscdx[pwl] = [ 0 0 1 0 ]"]) == ["CLK", "D", "SCD", "SCE"]


def test_a_step_that_leaves_an_input_unset_fails_before_ngspice(tmp_path):
    s = FakeSession(None)
    with pytest.raises(MeasureError, match="leaves D as the step before set it"):
        _ctx().run(s, Cache(tmp_path), [INPUTS[0], TRAN], ["v(q)"], lambda w: {}, readout="n")
    assert s.calls == []


# -- a stop at a PWL corner ------------------------------------------------------------------------------
CORNER = ("'tran' failed: doAnalyses: TRAN:  Timestep too small; time = 2.9201e-09, timestep = 2.5e-24: "
          "trouble with node \"vde#branch\"")
CORNER_STEP = ["alter @vde[pwl] = [ 0 1.8 1 1.8 ]",
               "alter @vclk[pwl] = [ 0.0000000000e+00 0 2.4951000000e-09 0 2.9201000000e-09 1.8 ]",
               "tran 2.000e-12 5.5744740000e-09 0 2.000e-12"]


def test_a_stop_at_a_pwl_corner_gives_the_step_with_half_the_largest_step():
    got = corner_trap(_error(CORNER), CORNER_STEP)
    assert got[:-1] == CORNER_STEP[:-1] and got[-1] == "tran 1.000e-12 5.5744740000e-09 0 1.000e-12"
    assert past_tstop_trap(_error(CORNER), CORNER_STEP) is None


@pytest.mark.parametrize("what, commands", [
    (CORNER.replace("2.9201e-09", "2.9301e-09"), CORNER_STEP),  # between corners
    ("'tran' failed: tran simulation(s) aborted", CORNER_STEP),
    (CORNER, CORNER_STEP[:-1]),
])
def test_other_stops_are_no_corner_trap(what, commands):
    assert corner_trap(_error(what), commands) is None


def test_run_retries_a_corner_stop_once_with_half_the_step(tmp_path):
    s = FakeSession(CORNER)
    steps = INPUTS + CORNER_STEP
    assert _ctx().run(s, Cache(tmp_path), steps, ["v(q)"], lambda w: {"n": len(w["time"])}, readout="n") == {"n": 11}
    assert [c[-1] for c in s.calls] == [CORNER_STEP[-1], "tran 1.000e-12 5.5744740000e-09 0 1.000e-12"]
