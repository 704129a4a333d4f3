"""Points of extracted dfrtp_4 where ngspice-45 stopped with "Timestep too small": each is solved
through the retry ladder, and the change it needed is recorded."""

from pathlib import Path

import pytest

from lucidflop import cells, kit
from lucidflop.spice import Cache
from lucidflop.sweep import flop, table
from lucidflop.sweep.context import LADDER, Context

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[2]
DFR = "sky130_fd_sc_hd__dfrtp_4"
LOAD = 0.5e-15
NS, PS = 1e-9, 1e-12


@pytest.fixture
def env(tmp_path):
    ctx = Context(cells.get(DFR), kit.corner("tt_025C_1v80"), "extracted", ROOT)
    with ctx.session(tmp_path / "run", "trap_extracted") as s:
        yield ctx, s, Cache(tmp_path / "cache")


@pytest.mark.parametrize("pin, kind, related_ns, constrained_ns, stopped", [
    # the Q-still reference probe stopped at 5.94375 ns with 2 ps and at 3.54475 ns with 1 ps
    ("D", "hold", 1.1049, 1.4139, 5.94375),
    # the reference at the far offset stopped at 7.11117 ns with 2 ps and at its tstop with 1 ps
    ("RESET_B", "recovery", 1.3662, 1.0157, 7.11117),
])
def test_a_reference_that_stopped_is_measured_after_one_change(env, pin, kind, related_ns, constrained_ns, stopped):
    ctx, s, cache = env
    key = table.TableKey(pin, kind, "rise")
    refs, records = table.column_references(ctx, s, cache, key, related_ns * NS, constrained_ns * NS, LOAD)
    changes = [c for r in records.values() for c in r.get("retries", [])]
    assert changes and all(c["change"] in LADDER for c in changes)
    assert any(c["stopped_ns"][0] == pytest.approx(stopped, abs=1e-5) for c in changes)
    assert all(ref.clk_q_s > 0 for ref in refs.values())


def test_a_point_of_hold_rise_near_the_last_interval_is_solved_in_every_state(env):
    ctx, s, cache = env
    point = flop.solve_point(ctx, s, cache, "D", "hold", "rise", 1.2 * NS, 1.45 * NS, LOAD)
    assert len(point.results) == 2
    assert all(-400 * PS < r.value_s < 0 for r in point.results)
