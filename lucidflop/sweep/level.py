"""Sweeps of a latch (dlxtp_1) and a clock gate (dlclkp_1): delays, held-level histories, constraint searches."""

from __future__ import annotations

import functools
from dataclasses import dataclass, replace
from pathlib import Path

from ..measure import MeasureError, Thresholds, find_edge
from ..measure import level as level_readout
from ..measure.level import gate_judge, gate_outcome, latch_judge, measure_follow, measure_gate_probe, measure_latch_probe
from ..measure.readout import measure_delay, measure_snapshot
from ..spice import sources_digest
from . import snapshot, waves
from .context import Context, node
from .flop import MARGIN_S, REF_AGREE_S, REF_SPACING_S, REF_TRIES, ConstraintResult, ProbeSpec, Reference, Row

GROUPS = ("latch", "statetable")
# the clock gate's CLK stays high this long past its rise ramp (50% to 50%: this plus the 0-100% ramp)
CLK_HIGH_S = 1e-9


@functools.cache
def readout_digest() -> str:
    """sha256 of measure/level.py, which the context's measure digest does not cover."""
    return sources_digest([Path(level_readout.__file__)])


def roles(cell) -> tuple[str, str, str]:
    """(related, constrained, output) pins: GATE, D, Q of a latch; CLK, GATE, GCLK of a clock gate."""
    if cell.latch:
        return cell.latch["enable"], cell.latch["data_in"], cell.outputs[0]
    if cell.statetable:
        return cell.pin_of_role("clock"), cell.pin_of_role("enable"), cell.outputs[0]
    raise MeasureError(f"{cell.name} is a {cell.state_group} cell; these sweeps serve latches and clock gates")


def related_edge(cell) -> str:
    """The related pin's edge the constraints hold against: a latch closes on its enable's fall."""
    roles(cell)
    return "fall" if cell.latch else "rise"


def _const(th: Thresholds, high: bool) -> list[tuple[float, float]]:
    v = th.vdd if high else 0.0
    return [(0.0, v), (1.0, v)]


def _join(before, start_high: bool, edges: list[waves.Edge], th: Thresholds) -> list[tuple[float, float]]:
    """A PWL that runs `before` (or starts at its rail from t = 0) and then makes the given edges."""
    if before is None:
        return waves.pwl(start_high, edges, th) if edges else _const(th, start_high)
    if not edges:
        return list(before)
    new = waves.pwl(start_high, edges, th)[1:]
    if not new[0][0] > before[-1][0]:
        raise MeasureError(f"an edge starting at {new[0][0]:.6g} s does not follow the history's last corner "
                           f"at {before[-1][0]:.6g} s")
    return list(before) + new


def _ramp_start(e: waves.Edge, th: Thresholds) -> float:
    return waves.on_grid(waves.edge_span(e, th)[0])


def _ramp_end(e: waves.Edge, th: Thresholds) -> float:
    return waves.edge_span(e, th)[1]


# plans

@dataclass(frozen=True)
class History:
    """A state's history: the level held is captured on fast ramps, the tested pin moves to its old
    level, a latch's enable opens again, and the quiet time runs; the snapshot is taken at tstop."""

    rel: list[tuple[float, float]]
    d: list[tuple[float, float]]
    tstop: float
    tmax: float


def history_plan(group: str, edge: str, held_high: bool, load_f: float, th: Thresholds, tmax_s: float) -> History:
    """The preamble of an edge-triggered capture serves both: for a clock gate the clock's rise captures
    the held level into its latch and the clock's fall opens it; a latch's enable pulse captures it, and
    a second rise opens the latch for the window."""
    h = waves.history_plan(edge, held_high, load_f, th, tmax_s)
    if group == "statetable":
        return History(h.clk, h.d, h.tstop, tmax_s)
    opening = waves.Edge(h.tstop + waves.ramp_fraction("rise", th) * waves.ramp_s(waves.PREAMBLE_SLEW_S, th, "rise"),
                         "rise", waves.PREAMBLE_SLEW_S)
    return History(_join(h.clk, False, [opening], th), h.d, waves.on_grid(opening.t_th + waves.QUIET_S), tmax_s)


@dataclass(frozen=True)
class LevelPlan:
    """One probe: the related pin's tested edge at t_rel (a latch reference leaves the enable open: None),
    the tested pin's at t_d; both ramps start no earlier than t_ready, and the window ends at tstop."""

    rel: list[tuple[float, float]]
    d: list[tuple[float, float]]
    edge: str
    t_rel: float | None
    t_d: float
    rel_from: float
    d_from: float
    t_ready: float
    tstop: float
    tmax: float


def probe_plan(group: str, kind: str, offset_s: float | None, *, related_slew_s: float, constrained_slew_s: float,
               th: Thresholds, edge: str, window_s: float, tmax_s: float, place_for_s: float | None = None,
               history: History | None = None, clk_high_s: float = CLK_HIGH_S) -> LevelPlan:
    """From a snapshot (history None: the tested pin at its old level from t = 0, a latch's enable high
    and a clock gate's clock low) or after the whole history. offset None: a latch's reference, its
    enable left open while D makes the tested edge."""
    if window_s <= 0 or tmax_s <= 0:
        raise MeasureError(f"window {window_s!r} s and tmax {tmax_s!r} s must be positive")
    old_high = edge == "fall"
    origin = 0.0 if history is None else history.tstop
    rel_before = None if history is None else history.rel
    d_before = None if history is None else history.d
    rd = max(waves.ramp_s(constrained_slew_s, th, "rise"), waves.ramp_s(constrained_slew_s, th, "fall"))
    if offset_s is None:
        if group != "latch":
            raise MeasureError("only a latch's reference leaves the related pin still")
        d_edge = waves.Edge(origin + waves.EDGES_FROM_S + rd, edge, constrained_slew_s)
        d = _join(d_before, old_high, [d_edge], th)
        rel = _join(rel_before, True, [], th)
        start = _ramp_start(d_edge, th)
        return LevelPlan(rel, d, edge, None, d_edge.t_th, start, start, start,
                         waves.on_grid(_ramp_end(d_edge, th) + window_s), tmax_s)
    lead = waves.lead_s(kind, offset_s)
    place = lead if place_for_s is None else waves.lead_s(kind, place_for_s)
    if place < lead:
        raise MeasureError(f"an edge placed for offset {place_for_s:.6g} s leaves no room for offset {offset_s:.6g} s")
    way = "fall" if group == "latch" else "rise"
    rr = waves.ramp_s(related_slew_s, th, way)
    t_rel = origin + waves.EDGES_FROM_S + max(waves.ramp_fraction(way, th) * rr, rd + place)
    rel_edges = [waves.Edge(t_rel, way, related_slew_s)]
    if group == "statetable":
        rel_edges.append(waves.Edge(t_rel + clk_high_s + rr, "fall", related_slew_s))
    d_edge = waves.Edge(t_rel - lead, edge, constrained_slew_s)
    rel = _join(rel_before, group == "latch", rel_edges, th)
    d = _join(d_before, old_high, [d_edge], th)
    rel_from, d_from = _ramp_start(rel_edges[0], th), _ramp_start(d_edge, th)
    last = max(_ramp_end(rel_edges[-1], th), _ramp_end(d_edge, th))
    return LevelPlan(rel, d, edge, t_rel, d_edge.t_th, rel_from, d_from, min(rel_from, d_from),
                     waves.on_grid(last + window_s), tmax_s)


def reference_window_s(load_f: float) -> float:
    return waves.settle_s(load_f)


# steps

def _pwl(pin: str, points) -> str:
    return f"alter @v{node(pin)}[pwl] = {waves.pwl_vector(list(points))}"


def _step(ctx: Context, rel_pts, d_pts, load_f: float, tstop: float, tmax: float, levels=()) -> list[str]:
    related, constrained, out = roles(ctx.cell)
    v = ctx.th.vdd
    return [_pwl(p, [(0.0, v if high else 0.0), (1.0, v if high else 0.0)]) for p, high in levels] + [
        _pwl(related, rel_pts), _pwl(constrained, d_pts), f"alter cload_{node(out)} = {load_f:.6e}",
        f"tran {tmax:.3e} {tstop:.10e} 0 {tmax:.3e}"]


def _vectors(ctx: Context) -> list[str]:
    return [f"v({node(p)})" for p in roles(ctx.cell)]


def snapshot_q_high(st) -> bool:
    """The output's level at the end of a history: a latch's Q follows the tested pin's old level, a
    clock gate's GCLK is low while its clock is."""
    return st.start_q_high if st.group == "latch" else False


def take_snapshot(ctx: Context, session, cache, st, load_f: float) -> snapshot.Snapshot:
    """The snapshot of a held-level state's history for a load (flop.take_snapshot's counterpart)."""
    h = history_plan(st.group, st.edge, st.held_high, load_f, ctx.th, 2e-12)
    commands = snapshot.idle_commands() + _step(ctx, h.rel, h.d, load_f, h.tstop, h.tmax)
    memo = tuple(commands)
    if memo not in ctx.snapshots:
        out = node(roles(ctx.cell)[2])
        nodes = ctx.inner_nodes
        vectors = [f"v({out})"] + [f"v({snapshot.inner(n)})" for n in nodes]
        before = len(ctx.retries)
        value = ctx.run(ctx.history_session(session), cache, commands, vectors,
                        lambda w: measure_snapshot(w, vectors[0], nodes, vectors[1:], snapshot_q_high(st), ctx.th),
                        readout=f"measure_snapshot start_q_high={snapshot_q_high(st)} {nodes}",
                        tested=node(roles(ctx.cell)[0]))
        if len(ctx.retries) > before:
            ctx.history_retries[f"{st.kind} {st.pin} {st.edge} {st.name}"] = ctx.retries[before:]
            del ctx.retries[before:]
        ctx.snapshots[memo] = snapshot.check(value, nodes, ctx.th.vdd)
    return ctx.snapshots[memo]


def probe_step(ctx: Context, spec: ProbeSpec, offset_s: float | None, snap: snapshot.Snapshot | None = None,
               clk_high_s: float = CLK_HIGH_S):
    st = spec.state
    window = spec.window_s if spec.window_s is not None else reference_window_s(spec.load_f)
    history = None
    if spec.start == "history":
        history = history_plan(st.group, st.edge, st.held_high, spec.load_f, ctx.th, 2e-12)
        first = snapshot.idle_commands()
    elif snap is None:
        raise MeasureError(f"{st.kind} {st.name}: a snapshot start without the state's snapshot")
    else:
        first = snap.commands()
    plan = probe_plan(st.group, st.kind, offset_s, related_slew_s=spec.related_slew_s,
                      constrained_slew_s=spec.constrained_slew_s, th=ctx.th, edge=st.edge, window_s=window,
                      tmax_s=spec.tmax, place_for_s=spec.place_for_s, history=history, clk_high_s=clk_high_s)
    return plan, first + _step(ctx, plan.rel, plan.d, spec.load_f, plan.tstop, plan.tmax), _vectors(ctx)


def probe(ctx: Context, session, cache, spec: ProbeSpec, offset_s: float | None, clk_high_s: float = CLK_HIGH_S) -> dict:
    st = spec.state
    snap = take_snapshot(ctx, session, cache, st, spec.load_f) if spec.start == "snapshot" else None
    plan, commands, names = probe_step(ctx, spec, offset_s, snap, clk_high_s)
    if st.group == "latch":
        measure = lambda w: measure_latch_probe(w, plan, st.start_q_high, st.captured_high, ctx.th, names)  # noqa: E731
        what = f"measure_latch_probe start_q_high={st.start_q_high} captured_high={st.captured_high}"
    else:
        measure = lambda w: measure_gate_probe(w, plan, ctx.th, names)  # noqa: E731
        what = "measure_gate_probe"
    return ctx.run(session, cache, commands, names, measure,
                   readout=f"{what} {readout_digest()} {plan!r} {names}", tested=node(st.pin))


# references and the search

def far_s(spec: ProbeSpec, th: Thresholds) -> float:
    way = "fall" if spec.state.group == "latch" else "rise"
    return (waves.ramp_s(spec.related_slew_s, th, way) + waves.ramp_s(spec.constrained_slew_s, th, spec.edge)
            + MARGIN_S)


def reference(ctx: Context, session, cache, spec: ProbeSpec, rows: list[Row], clk_high_s: float = CLK_HIGH_S) -> Reference:
    """A latch: D-Q with the enable left open (the transparent plateau) at the point's own D slew. A
    clock gate: GCLK's rise delay where the enable is far from the clock on the side that captures a 1,
    two such offsets agreeing to 0.1 ps."""
    st = spec.state
    ref_spec = replace(spec, window_s=None)
    if st.group == "latch":
        r = probe(ctx, session, cache, ref_spec, None)
        rows.append(Row(float("nan"), r["outcome"], None, r.get("d_q_s")))
        if r["outcome"] != ("captured" if st.q_moves else "not_captured") or "d_q_s" not in r:
            raise MeasureError(f"{st.kind} {st.name}: Q does not follow D with the enable open (ends "
                               f"{r['outcome']}, {r['q_end_v']:.4g} V): no d_q_ref")
        return Reference(r["d_q_s"], r["q_settle_s"], float("inf"))
    sign = 1.0 if st.captured_high else -1.0
    offsets = [sign * (far_s(spec, ctx.th) + k * REF_SPACING_S) for k in range(REF_TRIES)]
    prev = None
    for off in offsets:
        r = probe(ctx, session, cache, ref_spec, off, clk_high_s)
        rows.append(Row(off, r["shape"], r.get("gclk_rise_s"), None))
        if "gclk_rise_s" not in r:
            raise MeasureError(f"{st.kind} {st.name}: GCLK makes no full pulse at the reference offset "
                               f"{off * 1e12:.1f} ps (shape {r['shape']}): no GCLK rise reference")
        if prev is not None and abs(r["gclk_rise_s"] - prev) <= REF_AGREE_S:
            return Reference(r["gclk_rise_s"], r["gclk_settle_s"], off)
        prev = r["gclk_rise_s"]
    raise MeasureError(f"GCLK's rise still moves at the reference offsets {[round(o * 1e12) for o in offsets]} ps")


def judge(ctx: Context, session, cache, spec: ProbeSpec, ref: Reference, offset_s: float,
          degrade_pct: float | None = None, clk_high_s: float = CLK_HIGH_S) -> Row:
    pct = ctx.cell.degrade_pct if degrade_pct is None else degrade_pct
    st = spec.state
    r = probe(ctx, session, cache, spec.with_window(ref), offset_s, clk_high_s)
    if st.group == "latch":
        ok, margin = latch_judge(r, st.q_moves, ref.clk_q_s, pct)
        return Row(offset_s, r["outcome"], None, r.get("d_q_s"), ok, margin)
    ok, margin = gate_judge(r, st.captured_high, ref.clk_q_s, pct)
    return Row(offset_s, gate_outcome(r, st.captured_high), r.get("gclk_rise_s"), None, ok, margin)


def search(ctx: Context, session, cache, spec: ProbeSpec, *, warm: tuple[float, float] | None = None,
           degrade_pct: float | None = None, ref: Reference | None = None,
           clk_high_s: float = CLK_HIGH_S) -> ConstraintResult:
    """Rule B for one held-level state, as flop.search: bracket, bisection, false position on margins."""
    ref_rows: list[Row] = []
    if ref is None:
        ref = reference(ctx, session, cache, spec, ref_rows, clk_high_s)
    rows: list[Row] = []

    def passes(off: float):
        row = judge(ctx, session, cache, spec, ref, off, degrade_pct, clk_high_s)
        rows.append(row)
        return row.passed, row.margin

    far = far_s(spec, ctx.th)
    kw = {} if warm is None else {"warm": warm[0], "warm_half": warm[1]}
    res = find_edge(passes, far=far, floor=-far, beyond=tuple(far + k * REF_SPACING_S for k in range(1, REF_TRIES)),
                    **kw)
    at = [r for r in rows if r.offset_s == res.value and r.passed]
    solved = (at[-1].d_q_s if spec.state.group == "latch" else at[-1].clk_q_s) if at else None
    return ConstraintResult(spec.state, spec.state.criterion, res.value, ref, solved, len(rows), len(ref_rows),
                            ref_rows + rows, res.fail_offset, res.bracket, res.widened)


# delays

@dataclass(frozen=True)
class FollowPlan:
    """The input rises at t_rise and falls at t_fall; the rise's window runs from t_ready to t_fall_ready,
    a whole ramp before the fall's threshold, and the fall's from there to tstop."""

    d: list[tuple[float, float]]
    t_rise: float
    t_fall: float
    t_ready: float
    t_fall_ready: float
    tstop: float
    tmax: float


def follow_plan(slew_s: float, load_f: float, th: Thresholds, tmax: float | None = None,
                settle_s: float | None = None) -> FollowPlan:
    """settle_s: the time the output is given to settle after each ramp (default waves.settle_s)."""
    ramp = max(waves.ramp_s(slew_s, th, "rise"), waves.ramp_s(slew_s, th, "fall"))
    half = ramp + (waves.settle_s(load_f) if settle_s is None else settle_s)
    t_rise = 50e-12 + ramp + half / 2
    t_fall = t_rise + half + ramp
    d = waves.pwl(False, [waves.Edge(t_rise, "rise", slew_s), waves.Edge(t_fall, "fall", slew_s)], th)
    return FollowPlan(d, t_rise, t_fall, t_rise - half / 2, t_fall - ramp, waves.on_grid(t_fall + half),
                      waves.tmax_s(load_f) if tmax is None else tmax)


def enable_delay_plan(related_slew_s: float, load_f: float, th: Thresholds, tmax: float | None = None) -> waves.DelayPlan:
    """GATE->Q of a latch: flop.delay_plan's three enable pulses, D moving in the middle of each low
    phase (at the enable's fall it would race the closing latch)."""
    p = waves.delay_plan(related_slew_s, load_f, th, tmax=tmax)
    d = waves.pwl(False, [waves.Edge(p.e2 - p.half / 2, "rise", 10e-12),
                          waves.Edge(p.e3 - p.half / 2, "fall", 10e-12)], th)
    return replace(p, d=d)


ARC_TABLES = {
    "rising_edge": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "combinational": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
}


def arc_point(ctx: Context, session, cache, timing_type: str, related_pin: str, related_slew_s: float,
              load_f: float, tmax: float | None = None) -> dict:
    """One delay point: a latch's GATE->Q (rising_edge) or D->Q with GATE open (combinational), a clock
    gate's CLK->GCLK with its enable high (combinational)."""
    c = ctx.cell
    related, constrained, out = roles(c)
    if timing_type == "rising_edge" and c.latch and related_pin == related:
        plan = enable_delay_plan(related_slew_s, load_f, ctx.th, tmax)
        commands = snapshot.idle_commands() + _step(ctx, plan.clk, plan.d, load_f, plan.tstop, plan.tmax)
        names = _vectors(ctx)
        return ctx.run(session, cache, commands, names, lambda w: measure_delay(w, plan, ctx.th, names),
                       readout=f"measure_delay {plan!r} {names}", tested=node(related))
    if timing_type == "combinational":
        plan = follow_plan(related_slew_s, load_f, ctx.th, tmax)
        if c.latch and related_pin == constrained:
            rel_pts, d_pts, moving = _const(ctx.th, True), plan.d, constrained
        elif c.statetable and related_pin == related:
            rel_pts, d_pts, moving = plan.d, _const(ctx.th, True), related
        else:
            raise MeasureError(f"no sweep measures {c.name} {related_pin}->{out} {timing_type}")
        commands = snapshot.idle_commands() + _step(ctx, rel_pts, d_pts, load_f, plan.tstop, plan.tmax)
        names = [f"v({node(moving)})", f"v({node(out)})"]
        return ctx.run(session, cache, commands, names, lambda w: measure_follow(w, plan, ctx.th, names),
                       readout=f"measure_follow {readout_digest()} {plan!r} {names}", tested=node(moving))
    raise MeasureError(f"no sweep measures {c.name} {related_pin}->{out} {timing_type}")
