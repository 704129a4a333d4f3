"""min_pulse_width on the kit's plain netlist at tt, in ngspice: CLK high and low of dfxtp_1, RESET_B low of
dfrtp_4, each bisection's answer against a second simulation, a sweep of widths in 1 ps steps."""

import math

import pytest

from lucidflop import cells, kit
from lucidflop.measure.pulse import pulse_pass
from lucidflop.spice import Cache
from lucidflop.sweep import pulse
from lucidflop.sweep.context import Context

pytestmark = pytest.mark.ngspice

DFX = "sky130_fd_sc_hd__dfxtp_1"
DFR = "sky130_fd_sc_hd__dfrtp_4"
SLEW = 0.01e-9
LOAD = 0.5e-15
PS = 1e-12


def _env(tmp_path_factory, cell):
    root = tmp_path_factory.mktemp(cell.rsplit("__", 1)[1])
    ctx = Context(cells.get(cell), kit.corner("tt_025C_1v80"), "plain", root)
    assert ctx.netlist == kit.netlist("plain", cell, root)
    return ctx, Cache(root / "cache"), root


@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    ctx, cache, root = _env(tmp_path_factory, DFX)
    with ctx.session(root / "run", "pulse_dfxtp") as s:
        yield ctx, s, cache


@pytest.fixture(scope="module")
def dfrtp(tmp_path_factory):
    ctx, cache, root = _env(tmp_path_factory, DFR)
    with ctx.session(root / "run", "pulse_dfrtp") as s:
        yield ctx, s, cache


@pytest.mark.parametrize("env,kind", [("dfxtp", "clk_high"), ("dfxtp", "clk_low"), ("dfrtp", "clear_low")])
def test_bisection_agrees_with_a_sweep_in_one_ps_steps(request, env, kind):
    ctx, s, cache = request.getfixturevalue(env)
    r = pulse.min_pulse_width(ctx, s, cache, kind, SLEW, LOAD)
    print(f"\n{ctx.cell.name} {kind}: min_pulse_width {r.value_s / PS:.2f} ps, ramp-limited {r.ramp_limited}, "
          f"w_min {r.w_min_s / PS:.2f} ps, reference {r.clk_q_ref_s}, {r.probes} probes")
    assert r.w_min_s <= r.value_s < 600 * PS
    if kind == "clear_low":
        assert r.clk_q_ref_s is None
    else:
        assert 100 * PS < r.clk_q_ref_s < 300 * PS
    if not r.ramp_limited:
        assert 0 < r.value_s - r.fail_width_s <= 0.1 * PS

    # second simulation: whole picoseconds around the answer, none of them a bisection probe
    centre = math.floor(r.value_s / PS)
    widths = [k * PS for k in range(centre - 1, centre + 3) if k * PS >= r.w_min_s]
    assert not set(widths) & {row.width_s for row in r.rows}
    passed = []
    for w in widths:
        reading = pulse.pulse_probe(ctx, s, cache, kind, SLEW, w, LOAD)
        assert reading["width_s"] == pytest.approx(w, abs=0.01 * PS)
        passed.append(pulse_pass(reading, kind, r.clk_q_ref_s, ctx.cell.degrade_pct))
    print("sweep", [(round(w / PS), p) for w, p in zip(widths, passed)])
    assert True in passed, "the sweep passes somewhere"
    first = passed.index(True)
    assert all(passed[first:]), "no failing width above the first passing one"
    if r.ramp_limited:
        assert first == 0
    else:
        assert first > 0, "the sweep fails below its first passing width"
        assert abs(widths[first] - r.value_s) <= 1 * PS
