"""dfxtp_1 on the kit's plain netlist at tt, in ngspice: each figure that signoff does not re-simulate is
compared once with a second simulation or arithmetic, tightly enough to catch a factor of 2 or a swapped
edge (rule-A setup against a dense second sweep; D-Q = setup + clk-Q; clk_q_ref against the delay deck;
pin capacitance by charge over swing against small-signal C(V) integrated over the swing)."""

from pathlib import Path

import numpy as np
import pytest

from lucidflop import cells, kit
from lucidflop.spice import Cache
from lucidflop.sweep import capacitance, flop, states
from lucidflop.sweep.context import Context

pytestmark = pytest.mark.ngspice

DFX = "sky130_fd_sc_hd__dfxtp_1"
RS = CS = 10e-12
LOAD = 0.5e-15


def _state(kind, q_high):
    return states.make_state(cells.get(DFX), "D", kind, "rise", q_high, {})


@pytest.fixture(scope="module")
def env(tmp_path_factory):
    root = tmp_path_factory.mktemp("dfxtp")
    ctx = Context(cells.get(DFX), kit.corner("tt_025C_1v80"), "plain", root)
    cache = Cache(root / "cache")
    with ctx.session(root / "run", "dfxtp_plain") as s:
        spec = flop.ProbeSpec(_state("setup", False), RS, CS, LOAD)
        b = flop.search(ctx, s, cache, spec)
        yield ctx, s, cache, spec, b, root


def _run_spec(b, spec):
    return spec.with_window(b.reference)


def test_clk_q_ref_equals_cell_rise_of_the_delay_deck(env):
    ctx, s, cache, spec, b, _ = env
    d = flop.delay_point(ctx, s, cache, RS, LOAD)
    assert b.clk_q_ref_s == pytest.approx(d["cell_rise_s"], abs=0.5e-12)
    assert 120e-12 < b.clk_q_ref_s < 250e-12
    assert b.reference.window_s >= 2 * b.clk_q_ref_s


def test_rule_b_point_obeys_d_q_equals_setup_plus_clk_q_and_the_pushout(env):
    ctx, s, cache, spec, b, _ = env
    run = _run_spec(b, spec)
    r = flop.probe(ctx, s, cache, run, b.value_s)
    assert r["outcome"] == "captured"
    assert r["delta_s"] == pytest.approx(b.value_s, abs=1e-15)
    assert r["d_q_s"] == pytest.approx(b.value_s + r["clk_q_s"], abs=1e-15)
    assert r["clk_q_s"] <= 1.10 * b.clk_q_ref_s
    assert 0 < b.value_s - b.fail_offset_s <= 0.1e-12 * (1 + 1e-9)
    below = flop.probe(ctx, s, cache, run, b.fail_offset_s)
    assert below["outcome"] != "captured" or below["clk_q_s"] > 1.10 * b.clk_q_ref_s


def test_early_edge_placement_against_the_far_placement(env):
    # second simulation: every probe's tested edge where the farthest reference offset needs it
    ctx, s, cache, spec, b, _ = env
    far = flop.far_s(spec, ctx.th) + (flop.REF_TRIES - 1) * flop.REF_SPACING_S
    late = flop.ProbeSpec(spec.state, RS, CS, LOAD, place_for_s=far)
    b_far = flop.search(ctx, s, cache, late)
    assert b_far.clk_q_ref_s == pytest.approx(b.clk_q_ref_s, abs=0.1e-12)
    assert b_far.value_s == pytest.approx(b.value_s, abs=0.1e-12)


def test_rule_a_against_a_dense_second_sweep(env):
    ctx, s, cache, spec, b, _ = env
    a = flop.rule_a_search(ctx, s, cache, spec, b.value_s, b.reference)
    run = _run_spec(b, spec)
    offsets = a.setup_s + np.arange(-6e-12, 6.01e-12, 0.5e-12)
    dq = []
    for off in offsets:
        r = flop.probe(ctx, s, cache, run, float(off))
        assert r["outcome"] == "captured"
        dq.append(r["d_q_s"])
    k = int(np.argmin(dq))
    assert 0 < k < len(offsets) - 1, "the dense sweep's minimum lies inside its range"
    assert abs(offsets[k] - a.setup_s) <= 1.0e-12
    assert min(dq) == pytest.approx(a.d_q_s, abs=0.2e-12)
    assert a.clk_q_s == pytest.approx(a.d_q_s - a.setup_s, abs=1e-18)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_every_state_of_next_state_is_solved_and_the_larger_kept(env, kind):
    ctx, s, cache, _, _, _ = env
    point = flop.solve_point(ctx, s, cache, "D", kind, "rise", RS, CS, LOAD)
    assert [(r.state.name, r.criterion) for r in point.results] == (
        [("Q=0", "ff_pushout"), ("Q=1", "q_still")] if kind == "setup" else
        [("Q=0", "q_still"), ("Q=1", "ff_pushout")])
    floor = flop.floor_s(flop.ProbeSpec(point.results[0].state, RS, CS, LOAD), ctx.th)
    for r in point.results:
        assert floor < r.value_s < 300e-12
        # a still state's reference is the failing capture: Q moves the other way
        assert 100e-12 < r.clk_q_ref_s < 250e-12
    assert point.worst.value_s == max(r.value_s for r in point.results)


def test_a_probe_whose_pwl_once_stopped_ngspice_runs(env):
    # setup rise, Q=1, 0.255 ns slews, 1.3 fF: off the 1 fs grid this stopped with "Timestep too small"
    ctx, s, cache, _, _, _ = env
    spec = flop.ProbeSpec(_state("setup", True), 0.255e-9, 0.255e-9, 1.3e-15, window_s=1.451e-9)
    r = flop.probe(ctx, s, cache, spec, -1.15e-9)
    assert r["outcome"] == "not_captured" and "clk_q_s" in r


@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_pin_capacitance_by_two_methods(env, pin):
    ctx, s, cache, _, _, root = env
    pc = capacitance.pin_capacitance(ctx, s, cache, pin)
    assert 0.3e-15 < pc.rise_f < 5e-15
    assert pc.fall_f == pytest.approx(pc.rise_f, rel=0.02)  # the charge put in on the rise comes back
    worst = max(pc.per_state, key=lambda p: p[1])[0]
    c_ac, cv = capacitance.ac_capacitance(ctx, root / f"ac_{pin}", pin, worst)
    assert all(c > 0 for c in cv)
    assert c_ac == pytest.approx(pc.rise_f, rel=0.25)
