"""Sweeps of an edge-triggered flop (state group ff): CLK->Q delay points and constraint searches.

Each function renders the steps of one sweep for the cell_tran deck, runs them through the result cache
on one Session (one model load per sweep) and measures the waveforms with lucidflop.measure.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..measure import (
    MeasureError,
    Thresholds,
    classify,
    ff_pass,
    find_edge,
    rule_a,
    rule_a_offsets,
    still_pass,
    t50_input,
    t_last50,
    transition,
)
from . import waves
from .context import Context, node

# clk_q_ref: two far offsets agree to 0.1 ps (architecture section 2); further offsets 0.5 ns apart.
REF_AGREE_S = 0.1e-12
REF_SPACING_S = 0.5e-9
REF_TRIES = 4
# Far offsets start this far beyond both ramps; the search floor lies as far on the other side. The plan's
# floor of -(related ramp + constrained ramp) alone was measured too shallow: dfxtp_1 (extracted, tt),
# hold rise_constraint with Q still at the old value, 10 ps slews: the floor -33.3 ps still passed,
# because a D edge that early is not yet captured (setup is about 50 ps there).
MARGIN_S = 300e-12
RULE_A_COARSE_S = 4e-12
RULE_A_COARSE_MAX = 60  # coarse D-Q points at most, before rule A gives up (no minimum)


def _pins(ctx: Context) -> tuple[str, str, str]:
    c = ctx.cell
    if c.state_group != "ff":
        raise MeasureError(f"{c.name} is a {c.state_group} cell; these sweeps serve state group ff")
    return node(c.pin_of_role("clock")), node(c.pin_of_role("data")), node(c.outputs[0])


def _tran(ctx: Context, clk_pwl, d_pwl, load_f: float, tstop: float, tmax: float) -> list[str]:
    clk, d, q = _pins(ctx)
    return [
        f"alter @v{clk}[pwl] = {waves.pwl_vector(clk_pwl)}",
        f"alter @v{d}[pwl] = {waves.pwl_vector(d_pwl)}",
        f"alter cload_{q} = {load_f:.6e}",
        f"tran {tmax:.3e} {tstop:.10e} 0 {tmax:.3e}",
    ]


def _vectors(ctx: Context) -> list[str]:
    clk, d, q = _pins(ctx)
    return [f"v({clk})", f"v({d})", f"v({q})"]


def _window(t: np.ndarray, *arrays: np.ndarray, t0: float, t1: float):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise MeasureError(f"no samples in the window {t0:.6g} s to {t1:.6g} s")
    return (t[sel],) + tuple(a[sel] for a in arrays)


# --------------------------------------------------------------------------------------- delays

def measure_delay(w: dict[str, np.ndarray], plan: waves.DelayPlan, th: Thresholds, names) -> dict:
    """cell_rise, cell_fall, rise_transition, fall_transition (s) of the E2 and E3 edges."""
    vclk, vq = w[names[0]], w[names[2]]
    t = w["time"]
    out = {}
    for edge, q_dir, t_edge, t_end in (("rise", "rise", plan.e2, plan.e2 + plan.half),
                                        ("fall", "fall", plan.e3, plan.tstop)):
        ramp = plan.half  # the window starts half a period before the edge: CLK is low, Q settled
        tw, cw, qw = _window(t, vclk, vq, t0=t_edge - ramp, t1=t_end)
        if classify(qw[0], th.vdd, expect_high=(q_dir == "fall")) != "captured":
            raise MeasureError(f"Q is not at its starting rail before the {edge} edge ({qw[0]:.4g} V)")
        if classify(qw[-1], th.vdd, expect_high=(q_dir == "rise")) != "captured":
            raise MeasureError(f"Q did not settle to its {q_dir} value in the window ({qw[-1]:.4g} V)")
        t_clk = t50_input(tw, cw, th, "rise")
        t_q = t_last50(tw, qw, th)
        out[f"cell_{q_dir}_s"] = t_q - t_clk
        out[f"{q_dir}_transition_s"] = transition(tw, qw, th, q_dir)
    return out


def delay_point(ctx: Context, session, cache, related_slew_s: float, load_f: float) -> dict:
    plan = waves.delay_plan(related_slew_s, load_f, ctx.th)
    commands = _tran(ctx, plan.clk, plan.d, load_f, plan.tstop, plan.tmax)
    names = _vectors(ctx)
    return ctx.run(session, cache, commands, names, lambda w: measure_delay(w, plan, ctx.th, names))


# ---------------------------------------------------------------------------------- constraints

@dataclass(frozen=True)
class ProbeSpec:
    kind: str  # 'setup' | 'hold'
    d_edge: str  # constrained pin's transition: 'rise' | 'fall'
    start_q_high: bool
    related_slew_s: float
    constrained_slew_s: float
    load_f: float
    reach_s: float

    @property
    def captured_high(self) -> bool:
        """The value that passing captures: setup the new D, hold the old D."""
        new_high = self.d_edge == "rise"
        return new_high if self.kind == "setup" else not new_high

    @property
    def q_moves(self) -> bool:
        return self.start_q_high != self.captured_high


def measure_probe(w: dict[str, np.ndarray], plan: waves.ConstraintPlan, spec: ProbeSpec, th: Thresholds,
                  names) -> dict:
    """Outcome of one constraint probe, from the waveform at the window's end, and its times."""
    t = w["time"]
    vclk, vd, vq = (w[n] for n in names)
    t_clk_start = plan.clk[-2][0]  # the tested clock ramp starts at the PWL's last-but-one point
    t_d_start = plan.d[-2][0]  # and the tested D ramp likewise
    t0 = min(t_clk_start, t_d_start) - 1e-12
    q0 = float(np.interp(t0, t, vq))
    if classify(q0, th.vdd, expect_high=spec.start_q_high) != "captured":
        raise MeasureError(f"Q is at {q0:.4g} V before the tested edges, not at the first edge's value")
    tw, cw, dw, qw = _window(t, vclk, vd, vq, t0=t0, t1=plan.tstop)
    t_clk = t50_input(tw, cw, th, "rise", after=t_clk_start - 1e-12)
    t_d = t50_input(tw, dw, th, spec.d_edge, after=t_d_start - 1e-12)
    outcome = classify(qw[-1], th.vdd, expect_high=spec.captured_high)
    if outcome == "unsettled":
        raise MeasureError(
            f"{spec.kind} probe at offset {(t_clk - t_d if spec.kind == 'setup' else t_d - t_clk) * 1e12:.3f} ps: "
            f"Q ends at {qw[-1]:.4g} V, within 10% of neither rail (unsettled)"
        )
    out: dict = {
        "outcome": outcome,
        "delta_s": t_clk - t_d,
        "q_end_v": float(qw[-1]),
    }
    if outcome == "captured" and spec.q_moves:
        tq = t_last50(tw, qw, th, after=t0)
        out["clk_q_s"] = tq - t_clk
        out["d_q_s"] = tq - t_d
    if not spec.q_moves:
        out["still"] = int(still_pass(tw, qw, th.vdd, spec.start_q_high, float(tw[0]), float(tw[-1]), th.settle_pct))
    return out


def probe(ctx: Context, session, cache, spec: ProbeSpec, offset_s: float) -> dict:
    plan = waves.constraint_plan(
        spec.kind, offset_s, related_slew_s=spec.related_slew_s, constrained_slew_s=spec.constrained_slew_s,
        load_f=spec.load_f, th=ctx.th, d_edge=spec.d_edge, start_q_high=spec.start_q_high,
        reach_s=spec.reach_s)
    commands = _tran(ctx, plan.clk, plan.d, spec.load_f, plan.tstop, plan.tmax)
    names = _vectors(ctx)
    return ctx.run(session, cache, commands, names, lambda w: measure_probe(w, plan, spec, ctx.th, names))


def ramps_s(spec: ProbeSpec, th: Thresholds) -> float:
    """related ramp + constrained ramp, 0-100%."""
    return waves.ramp_s(spec.related_slew_s, th, "rise") + waves.ramp_s(spec.constrained_slew_s, th, spec.d_edge)


def far_offsets(spec: ProbeSpec, th: Thresholds) -> list[float]:
    first = ramps_s(spec, th) + MARGIN_S
    return [first + k * REF_SPACING_S for k in range(REF_TRIES)]


def reach_for(related_slew_s: float, constrained_slew_s: float, th: Thresholds, d_edge: str) -> float:
    r = waves.ramp_s(related_slew_s, th, "rise") + waves.ramp_s(constrained_slew_s, th, d_edge)
    return r + MARGIN_S + (REF_TRIES - 1) * REF_SPACING_S


def floor_s(spec: ProbeSpec, th: Thresholds) -> float:
    """The search floor: -(both ramps + MARGIN_S), the far offset's mirror."""
    return -(ramps_s(spec, th) + MARGIN_S)


@dataclass
class Row:
    offset_s: float
    outcome: str
    clk_q_s: float | None
    d_q_s: float | None
    passed: bool | None = None


@dataclass
class ConstraintResult:
    kind: str
    d_edge: str
    start_q_high: bool
    criterion: str
    value_s: float
    clk_q_ref_s: float | None
    clk_q_s: float | None  # at the solved offset (ff_pushout)
    probes: int
    rows: list[Row] = field(default_factory=list)
    fail_offset_s: float | None = None  # the failing end of the final bracket


def clk_q_ref(ctx: Context, session, cache, spec: ProbeSpec, rows: list[Row]) -> tuple[float, float]:
    """(clk_q_ref, far offset): clk-Q where it no longer moves: two far offsets agree to 0.1 ps."""
    prev = None
    for off in far_offsets(spec, ctx.th):
        r = probe(ctx, session, cache, spec, off)
        rows.append(Row(off, r["outcome"], r.get("clk_q_s"), r.get("d_q_s")))
        if r["outcome"] != "captured":
            raise MeasureError(f"{spec.kind} far offset {off * 1e12:.1f} ps does not capture: no clk_q_ref")
        if prev is not None and abs(r["clk_q_s"] - prev[1]) <= REF_AGREE_S:
            return r["clk_q_s"], far_offsets(spec, ctx.th)[0]
        prev = (off, r["clk_q_s"])
    raise MeasureError(
        f"clk-Q still moves at the far offsets {[round(o * 1e12) for o in far_offsets(spec, ctx.th)]} ps: "
        f"no clk_q_ref"
    )


def search(ctx: Context, session, cache, spec: ProbeSpec, *, warm: float | None = None,
           degrade_pct: float | None = None) -> ConstraintResult:
    """Rule B (the pass criterion of the state group) by bracket and bisection on the signed axis."""
    pct = ctx.cell.degrade_pct if degrade_pct is None else degrade_pct
    rows: list[Row] = []
    ref = None
    if spec.q_moves:
        ref, far = clk_q_ref(ctx, session, cache, spec, rows)
        criterion = "ff_pushout"
    else:
        far = far_offsets(spec, ctx.th)[0]
        criterion = "q_still"

    def passes(off: float) -> bool:
        r = probe(ctx, session, cache, spec, off)
        if spec.q_moves:
            ok = ff_pass(r["outcome"], r.get("clk_q_s"), ref, pct)
        else:
            ok = r["outcome"] == "captured" and bool(r["still"])
        rows.append(Row(off, r["outcome"], r.get("clk_q_s"), r.get("d_q_s"), ok))
        return ok

    res = find_edge(passes, far=far, floor=floor_s(spec, ctx.th), warm=warm)
    at = [r for r in rows if r.offset_s == res.value and r.passed]
    return ConstraintResult(spec.kind, spec.d_edge, spec.start_q_high, criterion, res.value, ref,
                            at[-1].clk_q_s if at else None, len(rows), rows, res.fail_offset)


@dataclass
class RuleAResult:
    setup_s: float
    d_q_s: float
    clk_q_s: float
    points: int
    rows: list[Row]


def rule_a_search(ctx: Context, session, cache, spec: ProbeSpec, rule_b_s: float) -> RuleAResult:
    """First paper's rule: the offset of least D-Q, from a coarse scan and a local 7-point fit (R10)."""
    if spec.kind != "setup" or not spec.q_moves:
        raise MeasureError("rule A is a setup rule for a probe whose Q moves")
    rows: list[Row] = []

    def dq(off: float) -> float | None:
        r = probe(ctx, session, cache, spec, off)
        rows.append(Row(off, r["outcome"], r.get("clk_q_s"), r.get("d_q_s")))
        return r.get("d_q_s") if r["outcome"] == "captured" else None

    coarse: dict[float, float] = {}
    k = -2
    while True:
        off = rule_b_s + k * RULE_A_COARSE_S
        v = dq(off)
        if v is not None:
            coarse[off] = v
        offs = sorted(coarse)
        if len(offs) >= 3:
            i = int(np.argmin([coarse[o] for o in offs]))
            if 0 < i < len(offs) - 1 and offs[-1] - offs[i] >= 3 * RULE_A_COARSE_S:
                center = offs[i]
                break
        k += 1
        if k > RULE_A_COARSE_MAX:
            raise MeasureError(
                f"D-Q has no minimum from {(rule_b_s - 2 * RULE_A_COARSE_S) * 1e12:.1f} to "
                f"{off * 1e12:.1f} ps: rule A has no answer here"
            )
    plan = rule_a_offsets(center)
    fine = []
    for off in plan:
        v = dq(off)
        if v is None:
            raise MeasureError(f"rule A point {off * 1e12:.2f} ps is not captured")
        fine.append(v)
    fit = rule_a(plan, fine)
    return RuleAResult(fit.setup, fit.d_q, fit.clk_q, len(rows), rows)


def worst_of(results: list[ConstraintResult]) -> ConstraintResult:
    """The largest constraint over the states in which the edge matters (design review S4)."""
    if not results:
        raise MeasureError("no constraint result to pick from")
    return max(results, key=lambda r: r.value_s)


def hold_states(d_edge: str) -> list[bool]:
    """Starting Q for a hold search: Q toggles to the old value, or Q stays still at it."""
    old_high = d_edge == "fall"
    return [not old_high, old_high]

