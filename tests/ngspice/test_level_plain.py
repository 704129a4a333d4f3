"""dlxtp_1 and dlclkp_1 on the kit's plain netlist at tt, in ngspice: held levels, CLK high time, d_q_ref."""

import math

import pytest

from lucidflop import cells, kit
from lucidflop.spice import Cache
from lucidflop.sweep import flop, level, states, table
from lucidflop.sweep.context import Context

pytestmark = pytest.mark.ngspice

LATCH = "sky130_fd_sc_hd__dlxtp_1"
GATE = "sky130_fd_sc_hd__dlclkp_1"
SLEW_S = 10e-12
LOAD_F = 0.5e-15
PS = 1e-12


def _env(tmp_path_factory, name):
    root = tmp_path_factory.mktemp(name.split("__")[1])
    ctx = Context(cells.get(name), kit.corner("tt_025C_1v80"), "plain", root)
    return ctx, ctx.session(root / "run", "level_plain"), Cache(root / "cache")


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    ctx, s, cache = _env(tmp_path_factory, LATCH)
    with s:
        yield ctx, s, cache


@pytest.fixture(scope="module")
def gate(tmp_path_factory):
    ctx, s, cache = _env(tmp_path_factory, GATE)
    with s:
        yield ctx, s, cache


def test_latch_setup_fall_keeps_the_larger_held_level(latch):
    ctx, s, cache = latch
    key = table.TableKey("D", "setup", "fall")
    refs, _ = table.column_references(ctx, s, cache, key, SLEW_S, SLEW_S, LOAD_F)
    point = table.solve_point(ctx, s, cache, key, SLEW_S, SLEW_S, LOAD_F, refs, {}, full=True)
    values = {r["state"]: r["value_ps"] for r in point["states"]}
    print(f"\nsetup fall (0.01, 0.01) ns: {values}, table {point['value_ps']:.2f} ps from {point['state']}")
    assert point["all_states_searched"] and sorted(values) == ["Q=1 held=0", "Q=1 held=1"]
    assert point["value_ps"] == max(values.values())
    assert values[point["state"]] == point["value_ps"]
    # the other held level differs by 5 ps in a second simulation
    assert abs(values["Q=1 held=1"] - values["Q=1 held=0"]) > 2.0


def test_gate_hold_fall_does_not_depend_on_the_clk_high_time(gate):
    ctx, s, cache = gate
    st = states.constraint_states(ctx.cell, "GATE", "hold", "fall")[0]
    spec = flop.ProbeSpec(st, 0.2e-9, 0.3e-9, LOAD_F)
    short = level.search(ctx, s, cache, spec)
    before = s.steps
    long = level.search(ctx, s, cache, spec, clk_high_s=level.CLK_HIGH_S + 1e-9)
    print(f"\nhold fall {st.name} (0.2, 0.3) ns: {short.value_s / PS:.3f} ps with CLK high 1 ns, "
          f"{long.value_s / PS:.3f} ps with 2 ns")
    # every probe of the second search is a transient of its own, none a cache hit of the first
    assert s.steps - before >= long.probes
    assert long.value_s == pytest.approx(short.value_s, abs=0.1 * PS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_d_q_ref_does_not_depend_on_the_gate_pulse_width(latch, edge):
    ctx, s, cache = latch
    st = states.constraint_states(ctx.cell, "D", "setup", edge)[1]
    spec = flop.ProbeSpec(st, SLEW_S, SLEW_S, LOAD_F)
    ref = level.reference(ctx, s, cache, spec, [])
    assert math.isinf(ref.offset_s)

    far = level.far_s(spec, ctx.th)
    d_q = []
    for offset in (far, far + flop.REF_SPACING_S):
        r = level.probe(ctx, s, cache, spec.with_window(ref), offset)
        assert r["outcome"] == "captured"
        assert r["delta_s"] == pytest.approx(offset, abs=0.01 * PS)
        d_q.append(r["d_q_s"])
    print(f"\nD {edge} {st.name}: d_q_ref {ref.clk_q_s / PS:.3f} ps, far D-Q {[round(x / PS, 3) for x in d_q]} ps")
    assert d_q[1] == pytest.approx(d_q[0], abs=0.1 * PS)
    assert d_q[0] == pytest.approx(ref.clk_q_s, abs=0.1 * PS)
