"""dfrtp_4 on the kit's plain netlist at tt, in ngspice: recovery and removal by the search against a dense
sweep of 1 ps steps."""

import pytest

from lucidflop import cells, kit
from lucidflop.spice import Cache
from lucidflop.sweep import flop, states
from lucidflop.sweep.context import Context

pytestmark = pytest.mark.ngspice

DFR = "sky130_fd_sc_hd__dfrtp_4"
SLEW = 10e-12
LOAD = 0.5e-15
PS = 1e-12


@pytest.fixture(scope="module")
def env(tmp_path_factory):
    root = tmp_path_factory.mktemp("dfrtp")
    ctx = Context(cells.get(DFR), kit.corner("tt_025C_1v80"), "plain", root)
    with ctx.session(root / "run", "dfrtp_plain") as s:
        yield ctx, s, Cache(root / "cache")


@pytest.mark.parametrize("idle", [False, True])
@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_the_search_agrees_with_a_dense_sweep(env, kind, idle):
    ctx, s, cache = env
    (st,) = [st for st in states.constraint_states(ctx.cell, "RESET_B", kind, "rise") if st.clock_idle is idle]
    spec = flop.ProbeSpec(st, SLEW, SLEW, LOAD)
    res = flop.search(ctx, s, cache, spec)
    start = round(res.value_s / PS)
    passed = {k: flop.judge(ctx, s, cache, spec, res.reference, k * PS).passed for k in range(start - 4, start + 5)}
    # offsets grow towards the passing side for both kinds; the edge lies within one step of the search
    first = min(k for k, ok in passed.items() if ok and all(passed[j] for j in passed if j >= k))
    assert all(not passed[k] for k in passed if k < first)
    assert abs(first * PS - res.value_s) <= 1.0 * PS

