"""min_pulse_width of an edge-triggered flop: stimulus plans, one pulse probe in ngspice, the width search."""

from __future__ import annotations

import functools
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from ..measure import MeasureError, Thresholds, bisection_count
from ..measure import pulse as pulse_readout
from ..measure.pulse import measure_pulse, pulse_kind, pulse_pass
from ..spice import sources_digest
from . import snapshot, states, waves
from .context import Context, node

TMAX_S = 2e-12
# A generous clk-Q, counted from the end of the input's ramp. The shipped tt Liberty's clk-Q and
# RESET_B-to-Q of dfxtp_1 and dfrtp_4 at 0.5 fF end at most 0.42 ns after their input's ramp ends, at
# every index slew; settle_s adds the load's share.
CLK_Q_BOUND_S = 0.5e-9
WIDE_EXTRA_S = 2e-9  # the reference pulse: w_min plus this
RESOLUTION_S = 0.1e-12
MAX_BISECT = 40
D_LEAD_S = 50e-12  # least time between a preamble edge's end and the next edge's start


# plans

def min_width_s(kind: str, slew_s: float, th: Thresholds) -> float:
    """The narrowest pulse of the tested slew: its two ramps back to back, 50% crossing to 50% crossing."""
    spec = pulse_kind(kind)
    r1 = waves.ramp_s(slew_s, th, spec.first)
    r2 = waves.ramp_s(slew_s, th, spec.second)
    return (1.0 - waves.ramp_fraction(spec.first, th)) * r1 + waves.ramp_fraction(spec.second, th) * r2


@dataclass(frozen=True)
class PulsePlan:
    """One pulse probe. After the preamble has set Q to its starting rail, the pulsed pin (CLK, or the
    clear pin for clear_low) crosses its input threshold at t_first and back at t_second =
    t_first + width_s; Q must sit at its starting rail at t_ready, where the pulse's first ramp starts."""

    kind: str
    clk: list[tuple[float, float]]
    d: list[tuple[float, float]]
    clear: list[tuple[float, float]] | None
    width_s: float
    t_first: float
    t_second: float
    t_ready: float
    tstop: float
    tmax: float


def _pulse_corners(level_high: bool, start: float, kind: str, slew_s: float, width_s: float,
                   th: Thresholds) -> list[tuple[float, float]]:
    """The pulse's PWL corners from its first ramp's start (on the grid): a triangle at w_min, where the
    second ramp starts at the corner that ends the first."""
    spec = pulse_kind(kind)
    gap = width_s - min_width_s(kind, slew_s, th)
    if not gap >= 0.0:
        raise MeasureError(
            f"a {kind} pulse of {width_s * 1e12:.6g} ps is narrower than its two {slew_s * 1e12:.6g} ps "
            f"ramps allow ({min_width_s(kind, slew_s, th) * 1e12:.6g} ps)")
    r1 = waves.ramp_s(slew_s, th, spec.first)
    r2 = waves.ramp_s(slew_s, th, spec.second)
    at, away = (th.vdd, 0.0) if level_high else (0.0, th.vdd)
    a1 = waves.on_grid(start + r1)
    b0 = waves.on_grid(start + r1 + gap)
    corners = [(start, at), (a1, away)]
    if b0 > a1:
        corners.append((b0, away))
    return corners + [(waves.on_grid(start + r1 + gap + r2), at)]


def pulse_plan(kind: str, slew_s: float, width_s: float, load_f: float, th: Thresholds,
               tmax: float = TMAX_S) -> PulsePlan:
    """The probe of one pulse width. Preamble on fast ramps (waves.PREAMBLE_SLEW_S), the first clock
    edge E1 at 50 ps plus a ramp:
      clk_high   E1 captures D = 0, CLK falls, D rises; CLK pulses high
      clk_low    E1 captures D = 0, D rises while CLK stays high; CLK pulses low and its rise captures D = 1
      clear_low  D high, E1 captures it, CLK falls and stays low; the clear pin pulses low
    The _q_fall kinds of the clock start from D = 1 and capture D = 0.
    The pulse's first ramp starts waves.QUIET_S after E1 at the earliest."""
    spec = pulse_kind(kind)
    _positive(width_s=width_s, load_f=load_f, tmax=tmax)
    fast = max(waves.ramp_s(waves.PREAMBLE_SLEW_S, th, "rise"), waves.ramp_s(waves.PREAMBLE_SLEW_S, th, "fall"))
    settle = waves.capture_settle_s(load_f)
    e1 = 50e-12 + fast
    e1_fall = e1 + fast + settle
    clk_low = e1_fall + fast

    # a clock pulse captures the D that Q lacks: D starts at Q's level and moves once the preamble let go
    d_start = spec.start_q_high if spec.pin == "clock" else True
    d_way = "fall" if d_start else "rise"
    d_ramp = waves.ramp_s(waves.PREAMBLE_SLEW_S, th, d_way)

    def d_edge_from(t: float) -> waves.Edge:
        return waves.Edge(t + waves.ramp_fraction(d_way, th) * d_ramp, d_way, waves.PREAMBLE_SLEW_S)

    capture = [waves.Edge(e1, "rise", waves.PREAMBLE_SLEW_S), waves.Edge(e1_fall, "fall", waves.PREAMBLE_SLEW_S)]
    if spec.pin == "clock" and spec.first == "rise":
        clk_edges, d_edges = capture, [d_edge_from(clk_low + D_LEAD_S)]
        free = max(clk_low + waves.CLK_LOW_S, clk_low + 2 * D_LEAD_S + d_ramp)
    elif spec.pin == "clock":
        clk_edges, d_edges = capture[:1], [d_edge_from(e1 + fast + settle)]
        free = e1 + fast + settle + d_ramp + D_LEAD_S
    else:
        clk_edges, d_edges = capture, []
        free = clk_low + waves.CLK_LOW_S
    d_high = d_start
    start = waves.on_grid(max(e1 + waves.QUIET_S, free))

    corners = _pulse_corners(spec.first == "fall", start, kind, slew_s, width_s, th)
    preamble = waves.pwl(False, clk_edges, th)
    clk, clear = (preamble + corners, None) if spec.pin == "clock" else (preamble, [(0.0, th.vdd)] + corners)
    d_level = th.vdd if d_high else 0.0
    d = waves.pwl(d_high, d_edges, th) if d_edges else [(0.0, d_level), (1.0, d_level)]
    t_first = start + waves.ramp_fraction(spec.first, th) * waves.ramp_s(slew_s, th, spec.first)
    tstop = waves.on_grid(corners[-1][0] + waves.settle_s(load_f) + 2 * CLK_Q_BOUND_S)
    return PulsePlan(kind, clk, d, clear, width_s, t_first, t_first + width_s, start, tstop, tmax)


def _positive(**values: float) -> None:
    for name, x in values.items():
        if not x > 0:
            raise MeasureError(f"{name} must be positive, got {x!r}")


# the step of one probe

def _pwl_command(pin: str, points) -> str:
    return f"alter @v{node(pin)}[pwl] = {waves.pwl_vector(list(points))}"


@functools.cache
def readout_digest() -> str:
    """sha256 of measure/pulse.py: the context's measure digest covers measure/readout.py alone."""
    return sources_digest([Path(pulse_readout.__file__)])


def pulsed_pin(c) -> str:
    """The clock a pulse kind of the clock pulses: a latch's enable, else the pin of role clock."""
    return c.latch["enable"] if c.latch else c.pin_of_role("clock")


def probe_step(ctx: Context, plan: PulsePlan, load_f: float) -> tuple[list[str], tuple]:
    """(commands, names) of one pulse probe; names are (clock, data, clear or None, q) vectors."""
    c = ctx.cell
    if c.state_group == "ff":
        data, side = states.data_paths(c)[0]  # D straight to Q: sdfxtp_1 with SCD=0 SCE=0, edfxtp_1 with DE=1
        clear = states.clear_pin(c) if plan.clear is not None else None
        levels = [(p, high) for p, high in states.released_levels(c) + side if p != clear]
    elif c.state_group in ("latch", "statetable") and plan.clear is None:
        # a latch's enable pulse passes D to Q; a clock gate's low clock pulse lets its latch take GATE
        data = c.latch["data_in"] if c.latch else c.pin_of_role("enable")
        clear, levels = None, []
    else:
        raise MeasureError(f"{c.name}: no min_pulse_width probe for a {c.state_group} cell's {plan.kind} pulse")
    clock, q = pulsed_pin(c), c.outputs[0]
    commands = snapshot.idle_commands()
    commands += [_pwl_command(p, [(0.0, ctx.th.vdd if high else 0.0), (1.0, ctx.th.vdd if high else 0.0)])
                 for p, high in levels]
    commands += [_pwl_command(clock, plan.clk), _pwl_command(data, plan.d)]
    if clear is not None:
        commands.append(_pwl_command(clear, plan.clear))
    commands += [f"alter cload_{node(q)} = {load_f:.6e}",
                 f"tran {plan.tmax:.3e} {plan.tstop:.10e} 0 {plan.tmax:.3e}"]
    names = (f"v({node(clock)})", f"v({node(data)})", None if clear is None else f"v({node(clear)})",
             f"v({node(q)})")
    return commands, names


def pulse_probe(ctx: Context, session, cache, kind: str, slew_s: float, width_s: float, load_f: float) -> dict:
    """measure_pulse of one pulse width, from the cache or from one ngspice step."""
    plan = pulse_plan(kind, slew_s, width_s, load_f, ctx.th)
    commands, names = probe_step(ctx, plan, load_f)
    vectors = [n for n in names if n is not None]
    pulsed = states.clear_pin(ctx.cell) if plan.clear is not None and kind == "clear_low" else pulsed_pin(ctx.cell)
    return ctx.run(session, cache, commands, vectors, lambda w: measure_pulse(w, plan, ctx.th, names),
                   readout=f"measure_pulse {readout_digest()} {plan!r} {names}", tested=node(pulsed))


# the search

@dataclass
class PulseRow:
    width_s: float
    measured_width_s: float
    outcome: str
    delay_s: float | None  # clk-Q, or clear-to-Q for clear_low, where Q toggled
    passed: bool


@dataclass
class PulseResult:
    kind: str
    value_s: float  # the narrowest passing width found
    clk_q_ref_s: float | None  # clk-Q of the wide pulse; None for clear_low
    probes: int
    ramp_limited: bool  # w_min itself passes
    w_min_s: float
    fail_width_s: float | None  # the widest failing width found; None where ramp-limited
    rows: list[PulseRow] = field(default_factory=list)


# a measured width further than this from the planned one is a broken stimulus
WIDTH_AGREE_S = 0.01e-12


def search_width(probe: Callable[[float], dict], kind: str, w_min_s: float, *, degrade_pct: float,
                 wide_s: float | None = None, resolution_s: float = RESOLUTION_S,
                 max_bisect: int = MAX_BISECT) -> PulseResult:
    """The narrowest passing pulse width. The wide pulse (w_min + WIDE_EXTRA_S) is the reference and
    must pass; w_min passing makes the answer w_min (ramp-limited); otherwise bisection of
    [w_min, wide] to resolution_s, returning the passing end."""
    spec = pulse_kind(kind)
    wide = w_min_s + WIDE_EXTRA_S if wide_s is None else wide_s
    if not w_min_s < wide:
        raise MeasureError(f"the wide pulse {wide * 1e12:.6g} ps is not wider than w_min {w_min_s * 1e12:.6g} ps")
    rows: list[PulseRow] = []

    def run(width: float) -> dict:
        r = probe(width)
        if abs(r["width_s"] - width) > WIDTH_AGREE_S:
            raise MeasureError(
                f"{kind}: the pulse planned {width * 1e12:.6g} ps wide measures {r['width_s'] * 1e12:.6g} ps")
        return r

    def judge(width: float, r: dict, ref: float | None) -> bool:
        ok = pulse_pass(r, kind, ref, degrade_pct)
        rows.append(PulseRow(width, r["width_s"], r["outcome"], r.get(spec.delay_key), ok))
        return ok

    first = run(wide)
    if first["outcome"] != "captured":
        raise MeasureError(
            f"{kind}: the wide pulse of {wide * 1e12:.6g} ps ends {first['outcome']} "
            f"(Q at {first['q_end_v']:.4g} V): no passing end to search from")
    ref = first.get(spec.delay_key) if spec.pin == "clock" and not spec.stays_low else None
    if not judge(wide, first, ref):
        raise MeasureError(f"{kind}: the wide pulse of {wide * 1e12:.6g} ps fails: no passing end to search from")

    if judge(w_min_s, run(w_min_s), ref):
        return PulseResult(kind, w_min_s, ref, len(rows), True, w_min_s, None, rows)
    fail, passed = w_min_s, wide
    for _ in range(bisection_count(passed - fail, resolution_s, max_bisect)):
        mid = fail + (passed - fail) / 2.0
        if judge(mid, run(mid), ref):
            passed = mid
        else:
            fail = mid
    return PulseResult(kind, passed, ref, len(rows), False, w_min_s, fail, rows)


def min_pulse_width(ctx: Context, session, cache, kind: str, slew_s: float, load_f: float,
                    degrade_pct: float | None = None) -> PulseResult:
    """min_pulse_width of one pulse kind at one slew of the pulsed pin (related_pin_transition)."""
    pct = ctx.cell.degrade_pct if degrade_pct is None else degrade_pct
    return search_width(lambda w: pulse_probe(ctx, session, cache, kind, slew_s, w, load_f), kind,
                        min_width_s(kind, slew_s, ctx.th), degrade_pct=pct)
