"""Sweeps of an edge-triggered flop (state group ff): CLK->Q delay points and constraint searches."""

from __future__ import annotations

from dataclasses import dataclass, field, replace

import numpy as np

from ..measure import MeasureError, Thresholds, ff_pass, find_edge, pushout_limit, rule_a, rule_a_offsets
from ..measure.readout import measure_clear, measure_delay, measure_probe, measure_snapshot
from . import snapshot, states, waves
from .context import Context, node

# clk_q_ref: two far offsets agree to 0.1 ps; further offsets 0.5 ns apart
REF_AGREE_S = 0.1e-12
REF_SPACING_S = 0.5e-9
REF_TRIES = 4
# Far offsets start this far beyond both ramps, and the search floor as far on the other side. Without
# it, hold of dfxtp_1 (extracted, tt, Q still, 10 ps slews) still passed at the floor -33.3 ps.
MARGIN_S = 300e-12
RULE_A_COARSE_S = 4e-12
RULE_A_COARSE_MAX = 60  # coarse D-Q points before rule A gives up


def constraint_tmax_s(related_slew_s: float, constrained_slew_s: float) -> float:
    """Largest transient step of a constraint probe: 2 ps at every slew.

    The halving runs of `make bench-tmax` (run bench-tmax-9e54a7aced28) chose 2 ps for hold fall at
    (0.01, 0.01), (0.5, 0.5) and (1.5, 1.5) ns and for setup fall at (0.01, 0.01) ns, 4 ps elsewhere.
    """
    return 2e-12


def _pins(ctx: Context, pin: str) -> tuple[str, str, str]:
    c = ctx.cell
    if c.state_group != "ff":
        raise MeasureError(f"{c.name} is a {c.state_group} cell; these sweeps serve state group ff")
    return node(c.pin_of_role("clock")), node(pin), node(c.outputs[0])


def _levels(ctx: Context, levels) -> list[str]:
    out = []
    for p, high in levels:
        v = ctx.th.vdd if high else 0.0
        out.append(f"alter @v{node(p)}[pwl] = [ 0 {v:g} 1 {v:g} ]")
    return out


def _tran(ctx: Context, pin: str, clk_pwl, d_pwl, load_f: float, tstop: float, tmax: float,
          levels=(), sides=()) -> list[str]:
    """sides: (pin, PWL) of side pins that move in a history; levels hold the others."""
    clk, d, q = _pins(ctx, pin)
    moving = {p for p, _ in sides}
    return _levels(ctx, [(p, high) for p, high in levels if p not in moving]) + [
        f"alter @v{node(p)}[pwl] = {waves.pwl_vector(points)}" for p, points in sides] + [
        f"alter @v{clk}[pwl] = {waves.pwl_vector(clk_pwl)}",
        f"alter @v{d}[pwl] = {waves.pwl_vector(d_pwl)}",
        f"alter cload_{q} = {load_f:.6e}",
        f"tran {tmax:.3e} {tstop:.10e} 0 {tmax:.3e}",
    ]


def _vectors(ctx: Context, pin: str) -> list[str]:
    return [f"v({n})" for n in _pins(ctx, pin)]


# --------------------------------------------------------------------------------------- delays

def delay_path(ctx: Context, session, cache, related_slew_s: float, load_f: float, pin: str, side,
               tmax: float | None = None) -> dict:
    """CLK->Q through one data path (states.data_paths): PIN rises and falls, its side pins held."""
    plan = waves.delay_plan(related_slew_s, load_f, ctx.th, tmax=tmax)
    released = states.released_levels(ctx.cell)
    commands = snapshot.idle_commands() + _tran(ctx, pin, plan.clk, plan.d, load_f, plan.tstop, plan.tmax,
                                                released + tuple(side))
    names = _vectors(ctx, pin)
    return ctx.run(session, cache, commands, names, lambda w: measure_delay(w, plan, ctx.th, names),
                   readout=f"measure_delay {plan!r} {names}", tested=_pins(ctx, pin)[0])


def delay_point(ctx: Context, session, cache, related_slew_s: float, load_f: float,
                tmax: float | None = None) -> dict:
    """CLK->Q of every data path; with more than one, each table takes the slowest path's figure, and
    side_states holds each path's own and slowest names the path that set each table."""
    paths = states.data_paths(ctx.cell)
    each = {states.path_name(pin, side): delay_path(ctx, session, cache, related_slew_s, load_f, pin, side, tmax)
            for pin, side in paths}
    if len(each) == 1:
        return next(iter(each.values()))
    return slowest_path(each)


def slowest_path(each: dict[str, dict]) -> dict:
    """Each table's largest figure over the paths (a tie goes to the first name in sorted order)."""
    keys = set.intersection(*(set(v) for v in each.values()))
    out, slowest = {}, {}
    for key in sorted(k for k in keys if k.endswith("_s")):
        name = min(each, key=lambda n: (-each[n][key], n))
        out[key], slowest[key[:-2]] = each[name][key], name
    if not out:
        raise MeasureError(f"the data paths {sorted(each)} share no delay figure")
    return {**out, "slowest": slowest, "side_states": each}


def clear_point(ctx: Context, session, cache, related_slew_s: float, load_f: float,
                tmax: float | None = None) -> dict:
    """cell_fall and fall_transition of the clear arc: Q captured high, then the clear pin falls."""
    clear = states.clear_pin(ctx.cell)
    plan = waves.clear_plan(related_slew_s, load_f, ctx.th, tmax=tmax)
    data = ctx.cell.pin_of_role("data")
    commands = snapshot.idle_commands() + _tran(ctx, clear, plan.clk, plan.clear, load_f, plan.tstop, plan.tmax,
                                                ((data, True),))
    names = _vectors(ctx, clear)
    return ctx.run(session, cache, commands, names, lambda w: measure_clear(w, plan, ctx.th, names),
                   readout=f"measure_clear {plan!r} {names}", tested=node(clear))


# tables of each delay arc, by timing_type, and the sweep that measures them
ARC_TABLES = {
    "rising_edge": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "clear": ("cell_fall", "fall_transition"),
}


def arc_point(ctx: Context, session, cache, timing_type: str, related_slew_s: float, load_f: float,
              tmax: float | None = None) -> dict:
    if timing_type == "rising_edge":
        return delay_point(ctx, session, cache, related_slew_s, load_f, tmax=tmax)
    if timing_type == "clear":
        return clear_point(ctx, session, cache, related_slew_s, load_f, tmax=tmax)
    raise MeasureError(f"no sweep measures a {timing_type} arc")


# ---------------------------------------------------------------------------------- constraints

STARTS = ("snapshot", "history")


@dataclass(frozen=True)
class ProbeSpec:
    """One state of one constraint point, and the transient settings of its probes."""

    state: states.State
    related_slew_s: float
    constrained_slew_s: float
    load_f: float
    window_s: float | None = None  # None: the reference window, before clk_q_ref is known
    tmax_s: float | None = None  # None: constraint_tmax_s of the slews
    place_for_s: float | None = None  # None: each probe placed for its own offset; else an offset whose
    # D edge leads the clock by at least as much as every probe's (the far setup, the floor of hold)
    start: str = "snapshot"  # or 'history': each probe runs its state's history first

    def __post_init__(self):
        if self.start not in STARTS:
            raise MeasureError(f"probe start {self.start!r} is not one of {', '.join(STARTS)}")

    @property
    def kind(self) -> str:
        return self.state.kind

    def with_window(self, ref: Reference) -> ProbeSpec:
        """These settings with the reference's window, unless a window was given."""
        return self if self.window_s is not None else replace(self, window_s=ref.window_s)

    @property
    def tmax(self) -> float:
        return constraint_tmax_s(self.related_slew_s, self.constrained_slew_s) if self.tmax_s is None else self.tmax_s

    @property
    def edge(self) -> str:
        return self.state.edge

    @property
    def q_moves(self) -> bool:
        return self.state.q_moves


def reference_window_s(spec: ProbeSpec, th: Thresholds) -> float:
    return waves.ramp_s(spec.related_slew_s, th, "rise") + waves.settle_s(spec.load_f)


def history_step(ctx: Context, st: states.State, load_f: float):
    """(plan, commands) of the history run of a state: its snapshot is the run's last point."""
    plan = waves.history_plan(st.edge, st.start_q_high, load_f, ctx.th,
                              constraint_tmax_s(waves.PREAMBLE_SLEW_S, waves.PREAMBLE_SLEW_S), st.clock_idle,
                              st.first_pin_high, st.first_side)
    return plan, snapshot.idle_commands() + _tran(ctx, st.pin, plan.clk, plan.d, load_f, plan.tstop, plan.tmax,
                                                   st.side + st.held, plan.sides)


def take_snapshot(ctx: Context, session, cache, st: states.State, load_f: float) -> snapshot.Snapshot:
    """The snapshot of a state's history for a load, run in the history deck (a companion of the
    session) or read from the cache, and kept in the context."""
    plan, commands = history_step(ctx, st, load_f)
    memo = tuple(commands)
    if memo not in ctx.snapshots:
        q = _pins(ctx, st.pin)[2]
        nodes = ctx.inner_nodes
        vectors = [f"v({q})"] + [f"v({snapshot.inner(n)})" for n in nodes]
        before = len(ctx.retries)
        value = ctx.run(ctx.history_session(session), cache, commands, vectors,
                        lambda w: measure_snapshot(w, vectors[0], nodes, vectors[1:], st.start_q_high, ctx.th),
                        readout=f"measure_snapshot start_q_high={st.start_q_high} {nodes}",
                        tested=_pins(ctx, st.pin)[0])  # the capturing clock: the tested pin may hold
        # a history's changes belong to the history, not to the probe that first asked for it
        if len(ctx.retries) > before:
            ctx.history_retries[f"{st.kind} {st.pin} {st.edge} {st.name}"] = ctx.retries[before:]
            del ctx.retries[before:]
        ctx.snapshots[memo] = snapshot.check(value, nodes, ctx.th.vdd)
    return ctx.snapshots[memo]


def probe_step(ctx: Context, spec: ProbeSpec, offset_s: float, snap: snapshot.Snapshot | None = None):
    """(plan, commands, vectors) of one probe; a snapshot start needs the state's snapshot."""
    st = spec.state
    window = spec.window_s if spec.window_s is not None else reference_window_s(spec, ctx.th)
    plan = waves.constraint_plan(
        st.kind, offset_s, related_slew_s=spec.related_slew_s, constrained_slew_s=spec.constrained_slew_s,
        load_f=spec.load_f, th=ctx.th, d_edge=st.edge, start_q_high=st.start_q_high, window_s=window,
        tmax_s=spec.tmax, place_for_s=spec.place_for_s, from_snapshot=spec.start == "snapshot",
        clock_idle=st.clock_idle, first_pin_high=st.first_pin_high, first_side=st.first_side)
    sides = ()
    if spec.start == "snapshot":
        if snap is None:
            raise MeasureError(f"{st.kind} {st.name}: a snapshot start without the state's snapshot")
        first = snap.commands()
    else:
        first = snapshot.idle_commands()
        sides = history_step(ctx, st, spec.load_f)[0].sides  # the same preamble from t = 0
    commands = first + _tran(ctx, st.pin, plan.clk, plan.d, spec.load_f, plan.tstop, plan.tmax, st.side + st.held,
                             sides)
    return plan, commands, _vectors(ctx, st.pin)


def probe(ctx: Context, session, cache, spec: ProbeSpec, offset_s: float) -> dict:
    st = spec.state
    snap = take_snapshot(ctx, session, cache, st, spec.load_f) if spec.start == "snapshot" else None
    plan, commands, names = probe_step(ctx, spec, offset_s, snap)
    return ctx.run(session, cache, commands, names,
                   lambda w: measure_probe(w, plan, st.kind, st.edge, st.start_q_high, st.captured_high,
                                           ctx.th, names),
                   readout=f"measure_probe {st.kind} {st.edge} start_q_high={st.start_q_high} "
                           f"captured_high={st.captured_high} {plan!r} {names}", tested=node(st.pin))


def ramps_s(spec: ProbeSpec, th: Thresholds) -> float:
    """related ramp + constrained ramp, 0-100%."""
    return waves.ramp_s(spec.related_slew_s, th, "rise") + waves.ramp_s(spec.constrained_slew_s, th, spec.edge)


def far_s(spec: ProbeSpec, th: Thresholds) -> float:
    return ramps_s(spec, th) + MARGIN_S


def beyond_s(spec: ProbeSpec, th: Thresholds) -> tuple[float, ...]:
    """Offsets past far, probed only where far fails: the reference offsets after the first. edfxtp_1's
    extracted DE setup rise (D=0, Q=1) failed at far, 333 ps at 10 ps slews; its edge lies at 348 ps."""
    return tuple(far_s(spec, th) + k * REF_SPACING_S for k in range(1, REF_TRIES))


def floor_s(spec: ProbeSpec, th: Thresholds) -> float:
    """The search floor: the far offset's mirror."""
    return -far_s(spec, th)


@dataclass
class Row:
    offset_s: float
    outcome: str
    clk_q_s: float | None
    d_q_s: float | None
    passed: bool | None = None
    margin: float | None = None  # s inside the pushout limit (+ passes); None for a Q-still state


@dataclass
class Reference:
    """clk-Q where it no longer moves: of the passing capture for a state whose Q moves, of the failing
    capture for a state whose Q stays. q_settle_s: CLK to Q's last exit from the 10% band."""

    clk_q_s: float
    q_settle_s: float
    offset_s: float

    @property
    def window_s(self) -> float:
        """Probe window after the later edge: at least twice clk_q_ref, and long enough that a probe at
        the pushout limit settles (Q's shape shifted by 0.1 clk_q_ref)."""
        return max(2.0 * self.clk_q_s, self.clk_q_s + self.q_settle_s)


def reference(ctx: Context, session, cache, spec: ProbeSpec, rows: list[Row]) -> Reference:
    """Two far offsets that agree to 0.1 ps: past far for a moving Q, below the floor for a still one."""
    ref_spec = replace(spec, window_s=None)
    sign = 1.0 if spec.q_moves else -1.0
    offsets = [sign * (far_s(spec, ctx.th) + k * REF_SPACING_S) for k in range(REF_TRIES)]
    prev = None
    for off in offsets:
        r = probe(ctx, session, cache, ref_spec, off)
        rows.append(Row(off, r["outcome"], r.get("clk_q_s"), r.get("d_q_s")))
        if "clk_q_s" not in r:
            raise MeasureError(
                f"{spec.state.kind} {spec.state.name}: Q does not move at the reference offset "
                f"{off * 1e12:.1f} ps (ends {r['outcome']}, {r['q_end_v']:.4g} V): no clk_q_ref")
        if prev is not None and abs(r["clk_q_s"] - prev["clk_q_s"]) <= REF_AGREE_S:
            return Reference(r["clk_q_s"], r["q_settle_s"], off)
        prev = r
    raise MeasureError(
        f"clk-Q still moves at the reference offsets {[round(o * 1e12) for o in offsets]} ps: no clk_q_ref")


@dataclass
class ConstraintResult:
    state: states.State
    criterion: str
    value_s: float
    reference: Reference
    clk_q_s: float | None  # at the solved offset, where Q moves
    probes: int  # search probes, reference excluded
    reference_probes: int
    rows: list[Row] = field(default_factory=list)
    fail_offset_s: float | None = None
    bracket_s: tuple[float, float] | None = None  # (fail, passed) when the closing began
    widened: int = 0  # probes past the warm start's pair before its bracket held

    @property
    def clk_q_ref_s(self) -> float:
        return self.reference.clk_q_s

    @property
    def unsettled(self) -> int:
        """Search probes that ended with Q between the 10% bands."""
        return sum(1 for r in self.rows if r.outcome == "unsettled" and r.passed is not None)


def judge(ctx: Context, session, cache, spec: ProbeSpec, ref: Reference, offset_s: float,
          degrade_pct: float | None = None) -> Row:
    """One probe of a state at offset_s, judged by its criterion against its reference. A captured probe
    of a state whose Q toggles has a margin, the pushout limit less its clk-Q. An unsettled probe fails
    (its Q is still moving at twice clk_q_ref) with no margin."""
    pct = ctx.cell.degrade_pct if degrade_pct is None else degrade_pct
    r = probe(ctx, session, cache, spec.with_window(ref), offset_s)
    margin = None
    if r["outcome"] == "unsettled":
        ok = False
    elif spec.q_moves:
        ok = ff_pass(r["outcome"], r.get("clk_q_s"), ref.clk_q_s, pct)
        if r["outcome"] == "captured":
            margin = pushout_limit(ref.clk_q_s, pct) - r["clk_q_s"]  # s
    else:
        # no margin: Q either keeps its rail (an excursion of millivolts) or toggles in full, so the
        # excursion tells nothing of the distance to the edge; the search halves the bracket
        ok = r["outcome"] == "captured" and bool(r["still"])
    return Row(offset_s, r["outcome"], r.get("clk_q_s"), r.get("d_q_s"), ok, margin)


def search(ctx: Context, session, cache, spec: ProbeSpec, *, warm: tuple[float, float] | None = None,
           degrade_pct: float | None = None, ref: Reference | None = None) -> ConstraintResult:
    """Rule B for one state by bracket and bisection on the signed offset axis, closed by false position
    on each probe's margin (measure.search). warm: (centre, half-width) from the neighbours."""
    ref_rows: list[Row] = []
    if ref is None:
        ref = reference(ctx, session, cache, spec, ref_rows)
    rows: list[Row] = []

    def passes(off: float) -> tuple[bool, float | None]:
        row = judge(ctx, session, cache, spec, ref, off, degrade_pct)
        rows.append(row)
        return row.passed, row.margin

    kw = {} if warm is None else {"warm": warm[0], "warm_half": warm[1]}
    res = find_edge(passes, far=far_s(spec, ctx.th), floor=floor_s(spec, ctx.th), beyond=beyond_s(spec, ctx.th),
                    **kw)
    at = [r for r in rows if r.offset_s == res.value and r.passed]
    return ConstraintResult(spec.state, spec.state.criterion, res.value, ref,
                            at[-1].clk_q_s if at and spec.q_moves else None, len(rows), len(ref_rows),
                            ref_rows + rows, res.fail_offset, res.bracket, res.widened)


@dataclass
class PointResult:
    kind: str
    pin: str
    edge: str
    results: list[ConstraintResult]

    @property
    def worst(self) -> ConstraintResult:
        return worst_of(self.results)


def solve_point(ctx: Context, session, cache, pin: str, kind: str, edge: str, related_slew_s: float,
                constrained_slew_s: float, load_f: float, *, warm: dict | None = None,
                tmax_s: float | None = None, start: str = "snapshot") -> PointResult:
    """Every state of one constraint point from the cell's next_state; warm maps a state's name to its
    (centre, half-width)."""
    out = []
    for st in states.constraint_states(ctx.cell, pin, kind, edge):
        spec = ProbeSpec(st, related_slew_s, constrained_slew_s, load_f, tmax_s=tmax_s, start=start)
        out.append(search(ctx, session, cache, spec, warm=(warm or {}).get(st.name)))
    return PointResult(kind, pin, edge, out)


def worst_of(results: list[ConstraintResult]) -> ConstraintResult:
    """The largest constraint over the states (design review S4)."""
    if not results:
        raise MeasureError("no constraint result to pick from")
    return max(results, key=lambda r: r.value_s)


@dataclass
class RuleAResult:
    setup_s: float
    d_q_s: float
    clk_q_s: float
    points: int
    rows: list[Row]


def rule_a_search(ctx: Context, session, cache, spec: ProbeSpec, rule_b_s: float,
                  ref: Reference) -> RuleAResult:
    """First paper's rule: the offset of least D-Q, from a coarse scan and a local 7-point fit (R10)."""
    if spec.kind != "setup" or not spec.q_moves:
        raise MeasureError("rule A is a setup rule for a state whose Q moves")
    run = spec.with_window(ref)
    rows: list[Row] = []

    def dq(off: float) -> float | None:
        r = probe(ctx, session, cache, run, off)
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
