"""Snapshot start on dfxtp_1's plain netlist at tt, in ngspice: idle setters, snapshots and their session."""

import pytest

from lucidflop import cells, kit
from lucidflop.spice import Cache, Session
from lucidflop.sweep import flop, states
from lucidflop.sweep.context import Context

pytestmark = pytest.mark.ngspice

DFX = "sky130_fd_sc_hd__dfxtp_1"
SLEW = 0.01e-9
LOAD = 0.5e-15
STACK = "a_592_47#"  # master feedback stack, floating while CLK and D are low


@pytest.fixture(scope="module")
def ctx(tmp_path_factory):
    return Context(cells.get(DFX), kit.corner("tt_025C_1v80"), "plain", tmp_path_factory.mktemp("snapshot"))


def _state(start_q_high):
    return states.make_state(cells.get(DFX), "D", "setup", "rise", start_q_high, {})


def test_idle_setters_leave_the_delays_alone(ctx, tmp_path):
    deck = ctx.tran_deck()
    bare = "\n".join(s for s in deck.splitlines() if not s.startswith(("vlf_t", "blf_t")))
    assert bare != deck and "vlf_en " in bare
    with ctx.session(tmp_path / "run", "with_setters") as s:
        got = flop.delay_point(ctx, s, Cache(tmp_path / "cache_with"), SLEW, LOAD)
    with Session(bare, tmp_path / "run", name="without_setters") as s:
        want = flop.delay_point(ctx, s, Cache(tmp_path / "cache_without"), SLEW, LOAD)
    for key in ("cell_rise_s", "cell_fall_s"):
        assert got[key] == pytest.approx(want[key], abs=0.001e-12)


def test_snapshot_holds_the_stack_charge_and_closes_with_the_session(ctx, tmp_path):
    with ctx.session(tmp_path / "run", "snapshot") as s:
        high = flop.take_snapshot(ctx, s, Cache(tmp_path / "cache"), _state(True), LOAD)
        low = flop.take_snapshot(ctx, s, Cache(tmp_path / "cache"), _state(False), LOAD)
        history = ctx.history_session(s)
        assert history.started and history.pid in s.pids
    assert len(high.nodes) == 11 and high.nodes == low.nodes == tuple(ctx.inner_nodes)
    k = high.nodes.index(STACK)
    assert abs(high.volts[k] - low.volts[k]) > 0.2
    assert history.returncode is not None
    assert s.pids == []
