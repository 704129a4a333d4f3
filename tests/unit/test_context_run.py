"""The one retry of a step that ngspice stopped at its own tstop (no ngspice)."""

from pathlib import Path

import numpy as np
import pytest

from lucidflop import cells, kit
from lucidflop.spice import Cache, NgspiceError
from lucidflop.sweep.context import Context, past_tstop_trap

TRAN = "tran 2.000e-12 5.4433330000e-09 0 2.000e-12"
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
    value = _ctx().run(s, Cache(tmp_path), [TRAN], ["v(q)"], lambda w: {"n": len(w["time"])}, readout="n")
    assert value == {"n": 11}
    assert [c[-1] for c in s.calls] == [TRAN, "tran 2.000e-12 5.4443330000e-09 0 2.000e-12"]


def test_run_raises_any_other_failure(tmp_path):
    s = FakeSession(MID_RUN)
    with pytest.raises(NgspiceError, match="1.69267e-09"):
        _ctx().run(s, Cache(tmp_path), [TRAN], ["v(q)"], lambda w: {"n": len(w["time"])}, readout="n")
    assert len(s.calls) == 1
