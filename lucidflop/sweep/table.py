"""Constraint tables of a flop: each point solved in every state of next_state, and the grid refined."""

from __future__ import annotations

import math
from collections.abc import Callable, Generator
from dataclasses import dataclass, field

import numpy as np

from ..measure import MeasureError, warm_between, warm_start
from . import flop, grid, level, states
from .context import Context

# split an interval whose measured point misses by more than LIMIT_PS while its axis has fewer than
# FULL_POINTS points, by more than LIMIT_PAST_PS up to MAX_POINTS
LIMIT_PS = 1.0
FULL_POINTS = 9
LIMIT_PAST_PS = 1.5
MAX_POINTS = 13
NS, PS = 1e-9, 1e-12


@dataclass(frozen=True)
class TableKey:
    """One constraint table: the constrained pin, setup or hold, and the pin's transition."""

    pin: str
    kind: str  # 'setup' | 'hold'
    edge: str  # 'rise' | 'fall'

    @property
    def timing_type(self) -> str:
        return f"{self.kind}_rising"

    @property
    def table(self) -> str:
        return f"{self.edge}_constraint"

    def __str__(self) -> str:
        return f"{self.pin} {self.timing_type} {self.table}"


def sweeps(ctx: Context):
    """The module that probes this cell's states: flop for an edge-triggered flop, level for a latch or
    a clock gate (the same functions and results)."""
    return level if ctx.cell.state_group in level.GROUPS else flop


def reference_keys(ctx: Context) -> tuple[str, str]:
    """(record key, what) of the reference delay each state is judged against."""
    if ctx.cell.state_group == "latch":
        return "d_q_ref_ps", "D-Q with the enable open"
    if ctx.cell.state_group == "statetable":
        return "gclk_rise_ref_ps", "GCLK's rise delay"
    return "clk_q_ref_ps", "clk-Q at a far offset"


def _state_record(r: flop.ConstraintResult | None, st: states.State, at_most_s: float | None,
                  probes: int, warm: tuple[float, float] | None, search_from=None) -> dict:
    """warm is the neighbours' prediction given to the point, search_from the (centre, half-width) the
    search began from, None for a cold search. Both are kept in seconds exactly as taken."""
    rec = {"state": st.name, "criterion": st.criterion, "probes": probes}
    if warm is not None:
        rec["warm_s"] = [warm[0], warm[1]]
    if r is not None:
        rec["search_start_s"] = None if search_from is None else [search_from[0], search_from[1]]
        rec["value_ps"] = r.value_s / PS
        rec["fail_ps"] = r.fail_offset_s / PS
        rec["bracket_ps"] = [r.bracket_s[0] / PS, r.bracket_s[1] / PS]
        rec["widened"] = r.widened
        rec["unsettled"] = r.unsettled
    else:
        rec["at_most_ps"] = at_most_s / PS  # one probe passed there
    return rec


OTHER_HALF_S = 2e-12  # a state that fails at the larger value so far: its bracket starts this wide above it


def solve_point(ctx: Context, session, cache, key: TableKey, related_s: float, constrained_s: float,
                load_f: float, refs: dict[str, flop.Reference], warm: dict[str, tuple[float, float]],
                full: bool = False, starts: dict[str, tuple[float, float]] | None = None) -> dict:
    """Every state of one point; refs maps each state's name to its reference, warm a state's name to
    its (centre, half-width). States whose Q toggles go first (their searches close by false position);
    a later state is probed once at the larger value so far and searched only where it fails there.
    With full, every state is searched from its own warm start, so that each has its own value.

    starts: recorded search starts of a point solved again. A state searched above the larger value
    begins there, not from today's larger value, so that the same probes are repeated."""
    sts = sorted(states.constraint_states(ctx.cell, key.pin, key.kind, key.edge), key=lambda st: not st.q_moves)
    best: flop.ConstraintResult | None = None
    records = []
    sweep = sweeps(ctx)
    for st in sts:
        spec = flop.ProbeSpec(st, related_s, constrained_s, load_f)
        before = len(ctx.retries)
        ref = refs[st.name]
        w = warm.get(st.name)
        if best is not None and not full:
            row = sweep.judge(ctx, session, cache, spec, ref, best.value_s)
            if row.passed:
                records.append({**_state_record(None, st, best.value_s, 1, w), "start": "one probe at the larger value"})
                _note_retries(records[-1], ctx, before)
                continue
            # fails at the larger value so far: its own edge lies above it (that probe is cached)
            half = max(OTHER_HALF_S, (w[0] - best.value_s) if w else 0.0)
            above = (starts or {}).get(st.name) or (best.value_s + half, half)
            res = sweep.search(ctx, session, cache, spec, warm=above, ref=ref)
            records.append({**_state_record(res, st, None, res.probes, w, above), "start": "above the larger value"})
        else:
            res = sweep.search(ctx, session, cache, spec, warm=w, ref=ref)
            records.append(_state_record(res, st, None, res.probes, w, w))
        _note_retries(records[-1], ctx, before)
        if best is None or res.value_s > best.value_s:
            best = res
    return {
        "related_ns": related_s / NS, "constrained_ns": constrained_s / NS,
        "value_ps": best.value_s / PS, "state": best.state.name, "all_states_searched": full,
        "states": sorted(records, key=lambda r: r["state"]),
    }


def _note_retries(record: dict, ctx: Context, before: int) -> None:
    """The changes of the "Timestep too small" ladder that the record's steps needed, in step order."""
    if len(ctx.retries) > before:
        record["retries"] = list(ctx.retries[before:])


def _exact(records: list[dict], state: str) -> dict[float, float]:
    """{axis position: value_s} of the records where this state was searched (not only bounded)."""
    return {pos: s["value_ps"] * PS for pos, rec in records for s in rec["states"]
            if s["state"] == state and "value_ps" in s}


def _both_sides(line: dict[float, float], at: float) -> bool:
    return any(p < at for p in line) and any(p > at for p in line)


def predict(at: float, line: dict[float, float]) -> tuple[float, float] | None:
    """A warm start at position `at` from solved values on one line of the table: interpolation between
    the nearest below and above (measure.warm_between), else extrapolation from the two nearest
    (measure.warm_start), else None."""
    below = [p for p in line if p < at]
    above = [p for p in line if p > at]
    if below and above:
        lo, hi = max(below), min(above)
        return warm_between((lo, line[lo]), (hi, line[hi]), at)
    near = sorted(line, key=lambda p: (abs(p - at), p))[:2]
    if not near:
        return None
    return warm_start([(p, line[p]) for p in near], at)


def take_snapshots(ctx: Context, session, cache, keys: list[TableKey], load_f: float) -> dict[str, list]:
    """The snapshot of every state of the tables, run once before their columns so that each worker
    reads them from the cache; the ladder's changes that any history needed, by state."""
    for key in keys:
        for st in states.constraint_states(ctx.cell, key.pin, key.kind, key.edge):
            sweeps(ctx).take_snapshot(ctx, session, cache, st, load_f)
    return ctx.history_retries


def column_references(ctx: Context, session, cache, key: TableKey, related_s: float, ref_constrained_s: float,
                      load_f: float) -> tuple[dict[str, flop.Reference], dict[str, dict]]:
    """Each state's reference for one column, and its record. A latch's reference is taken at the
    point's own D slew (ref_constrained_s is then that slew), with the enable open: no offset."""
    refs, ref_records = {}, {}
    name, _ = reference_keys(ctx)
    for st in states.constraint_states(ctx.cell, key.pin, key.kind, key.edge):
        ref_rows: list[flop.Row] = []
        before = len(ctx.retries)
        ref = sweeps(ctx).reference(ctx, session, cache, flop.ProbeSpec(st, related_s, ref_constrained_s, load_f),
                                    ref_rows)
        refs[st.name] = ref
        ref_records[st.name] = {name: ref.clk_q_s / PS,
                                "offset_ps": ref.offset_s / PS if math.isfinite(ref.offset_s) else None,
                                "window_ps": ref.window_s / PS, "probes": len(ref_rows)}
        _note_retries(ref_records[st.name], ctx, before)
    return refs, ref_records


def solve_column(ctx: Context, session, cache, key: TableKey, related_s: float, constrained_s: list[float],
                 load_f: float, ref_constrained_s: float, known: list[dict], rows: list[dict],
                 full: tuple[float, ...] = ()) -> dict:
    """The points of one column (one related slew), in increasing constrained slew. known: records of
    this column solved before; rows: records of the neighbouring columns (warm starts only); full: the
    constrained slews at which every state is searched in full."""
    sts = states.constraint_states(ctx.cell, key.pin, key.kind, key.edge)
    per_point = ctx.cell.state_group == "latch"
    refs, ref_records = ({}, {}) if per_point else column_references(ctx, session, cache, key, related_s,
                                                                     ref_constrained_s, load_f)
    point_refs = []
    x_ns = related_s / NS
    column = [(r["constrained_ns"], r) for r in known]
    out = []
    for y in sorted(constrained_s):
        y_ns = y / NS
        across = [(r["related_ns"], r) for r in rows if math.isclose(r["constrained_ns"], y_ns, rel_tol=1e-9)]
        warm, start = {}, {}
        for st in sts:
            down, side = _exact(column, st.name), _exact(across, st.name)
            if _both_sides(down, y_ns):
                w, start[st.name] = predict(y_ns, down), "column"
            elif _both_sides(side, x_ns):
                w, start[st.name] = predict(x_ns, side), "row"
            else:
                w = predict(y_ns, down) or predict(x_ns, side)
                start[st.name] = "cold" if w is None else "extrapolated"
            if w is not None:
                warm[st.name] = w
        if per_point:
            refs, at_y = column_references(ctx, session, cache, key, related_s, y, load_f)
            point_refs.append((y_ns, at_y))
        rec = solve_point(ctx, session, cache, key, related_s, y, load_f, refs, warm, full=y in full)
        for srec in rec["states"]:  # how each search started
            srec.setdefault("start", start[srec["state"]])
        column.append((y_ns, rec))
        out.append(rec)
    return {"references": ref_records, "point_references": point_refs, "points": out}


# ------------------------------------------------------------------------------------- refinement

@dataclass
class Refined:
    index_1: list[float]  # ns
    index_2: list[float]  # ns
    values: list[list[float]]  # ps, values[i][j] at (index_1[i], index_2[j])
    added_1: list[float]
    added_2: list[float]
    worst_midpoint_ps: float | None  # largest |bilinear - measured| over the measured off-grid points
    misses: list[tuple[float, float, float]]  # (x, y, abs error ps) of off-grid points past limit_ps
    rounds: int
    measured: int  # points measured in all
    unchecked_1: list[tuple[float, float]]  # intervals made when the axis became full: midpoints not measured
    unchecked_2: list[tuple[float, float]]
    state_centres: list[tuple[float, float]] = field(default_factory=list)  # centres of two-state cells


def _table(x_axis, y_axis, values) -> grid.Table:
    return grid.Table(index_1=list(x_axis), index_2=list(y_axis),
                      values=[[values[(x, y)] for y in y_axis] for x in x_axis])


SPLITS_PER_ROUND = 2  # an axis; the worst misses first, so that points go where the table bends most


@dataclass(frozen=True)
class Rule:
    """When an interval is split: past limit_ps while its axis has fewer than full_points points, past
    limit_past_ps from there on, and never once the axis holds max_points."""

    limit_ps: float = LIMIT_PS
    full_points: int = FULL_POINTS
    limit_past_ps: float = LIMIT_PAST_PS
    max_points: int = MAX_POINTS

    def limit(self, points: int) -> float:
        return self.limit_ps if points < self.full_points else self.limit_past_ps

    def room(self, points: int) -> bool:
        return points < self.max_points


def _split(axis: list[float], wanted: dict[tuple[float, float], float], rule: Rule) -> list[tuple[float, float]]:
    """Split the worst wanted intervals of axis whose miss passes the axis's limit, at most
    SPLITS_PER_ROUND while it has room; those split leave `wanted` and are returned."""
    done = []
    for (a, b), err in sorted(wanted.items(), key=lambda kv: (-kv[1], kv[0])):
        if not rule.room(len(axis)) or len(done) == SPLITS_PER_ROUND or not err > rule.limit(len(axis)):
            break
        axis.append((a + b) / 2)
        done.append((a, b))
        del wanted[(a, b)]
    axis.sort()
    return done


def _two_state_cells(x_axis, y_axis, values, states) -> list[tuple[tuple, tuple]]:
    """Cells whose four corners are measured and set by more than one state, centre not measured."""
    out = []
    for a, b in zip(x_axis, x_axis[1:]):
        for c, d in zip(y_axis, y_axis[1:]):
            corners = [(a, c), (a, d), (b, c), (b, d)]
            if not all(k in values for k in corners) or ((a + b) / 2, (c + d) / 2) in values:
                continue
            if len({states.get(k) for k in corners} - {None}) > 1:
                out.append(((a, b), (c, d)))
    return out


def refine(shipped_1: list[float], shipped_2: list[float],
           measure: Callable[[list[tuple[float, float]]], dict[tuple[float, float], float]],
           limit_ps: float = LIMIT_PS, max_points: int = MAX_POINTS, *, limit_past_ps: float = LIMIT_PAST_PS,
           full_points: int = FULL_POINTS) -> Refined:
    """refine_rounds with a measure callback: measure(points) -> {(x, y): value_ps} or
    {(x, y): (value_ps, state)} (ns)."""
    rounds = refine_rounds(shipped_1, shipped_2, limit_ps, max_points, limit_past_ps=limit_past_ps,
                           full_points=full_points)
    need = next(rounds)
    while True:
        try:
            need = rounds.send(measure(need))
        except StopIteration as stop:
            return stop.value


def refine_rounds(shipped_1: list[float], shipped_2: list[float], limit_ps: float = LIMIT_PS,
                  max_points: int = MAX_POINTS, *, limit_past_ps: float = LIMIT_PAST_PS,
                  full_points: int = FULL_POINTS) -> Generator[list, dict, Refined]:
    """Choose a table's grid from the shipped index points.

    Round 1 measures the dense grid of the shipped points: every index point, every midpoint on every
    line and every cell centre. A later round measures the grid points it lacks, the midpoints of the
    intervals split in the round before on the shipped lines of the other axis, and the centre of every
    cell whose corners were set by more than one state. An interval whose measured point misses bilinear
    interpolation by more than limit_ps is split there while its axis has fewer than full_points points,
    and by more than limit_past_ps from there up to max_points (a centre splits the axis that leaves it
    the smaller error, both where neither is within the limit): the worst misses seen so far first,
    SPLITS_PER_ROUND an axis a round. The intervals made by the splits that fill an axis are not
    checked; they are returned as unchecked. Rounds end when nothing is split and no two-state cell
    waits for its centre. A generator: it yields the points (x, y) in ns that a round needs, takes
    {(x, y): value_ps} or {(x, y): (value_ps, state)} for them, and returns the Refined table."""
    rule = Rule(limit_ps, full_points, limit_past_ps, max_points)
    x_axis, y_axis = list(shipped_1), list(shipped_2)
    grid.dense_axis(x_axis), grid.dense_axis(y_axis)  # increasing, two points or more
    values: dict[tuple[float, float], float] = {}
    states: dict[tuple[float, float], str | None] = {}
    new_x = list(zip(x_axis, x_axis[1:]))
    new_y = list(zip(y_axis, y_axis[1:]))
    centres: list[tuple[tuple, tuple]] = []  # cells whose centre the next round measures
    state_centres: list[tuple[float, float]] = []
    wx: dict[tuple[float, float], float] = {}  # intervals whose measured point misses: worst miss
    wy: dict[tuple[float, float], float] = {}
    unchecked_x: list[tuple[float, float]] = []
    unchecked_y: list[tuple[float, float]] = []
    rounds = 0
    while True:
        rounds += 1
        first = rounds == 1
        checks = []  # (point, x-interval or None, y-interval or None)
        for a, b in new_x:
            for y in (y_axis if first else shipped_2):
                checks.append((((a + b) / 2, y), (a, b), None))
        for c, d in new_y:
            for x in (x_axis if first else shipped_1):
                checks.append(((x, (c + d) / 2), None, (c, d)))
        cells = [(ix, iy) for ix in new_x for iy in new_y] if first else centres
        for (a, b), (c, d) in cells:
            checks.append((((a + b) / 2, (c + d) / 2), (a, b), (c, d)))
        state_centres += [p for p, ix, iy in checks if not first and ix is not None and iy is not None]
        want = [(x, y) for x in x_axis for y in y_axis] + [p for p, _, _ in checks]
        need = list(dict.fromkeys(p for p in want if p not in values))
        if need:
            got = yield need
            missing = [p for p in need if p not in got]
            if missing:
                raise MeasureError(f"the measurement returned no value at {missing[:3]}")
            for p in need:
                v = got[p]
                value, state = (v[0], v[1]) if isinstance(v, tuple) else (v, None)
                values[p], states[p] = float(value), state
        table = _table(x_axis, y_axis, values)
        for p, ix, iy in checks:
            err = abs(grid.interp2(table, *p) - values[p])
            if err <= limit_ps:
                continue
            if ix is not None and iy is not None:
                # a centre: split the axis that leaves the smaller error there, both if neither will do
                (a, b), (c, d) = ix, iy
                v = values[p]
                left_x = abs((values[(p[0], c)] + values[(p[0], d)]) / 2 - v) if (p[0], c) in values and \
                    (p[0], d) in values else math.inf
                left_y = abs((values[(a, p[1])] + values[(b, p[1])]) / 2 - v) if (a, p[1]) in values and \
                    (b, p[1]) in values else math.inf
                if min(left_x, left_y) > limit_ps:
                    wx[ix] = max(wx.get(ix, 0.0), err)
                    wy[iy] = max(wy.get(iy, 0.0), err)
                elif left_x <= left_y:
                    wx[ix] = max(wx.get(ix, 0.0), err)
                else:
                    wy[iy] = max(wy.get(iy, 0.0), err)
            elif ix is not None:
                wx[ix] = max(wx.get(ix, 0.0), err)
            else:
                wy[iy] = max(wy.get(iy, 0.0), err)
        sx = _split(x_axis, wx, rule)
        sy = _split(y_axis, wy, rule)
        halves_x = [h for a, b in sx for h in ((a, (a + b) / 2), ((a + b) / 2, b))]
        halves_y = [h for c, d in sy for h in ((c, (c + d) / 2), ((c + d) / 2, d))]
        # a full axis can't be split again: the midpoints of its new intervals would only be reported
        new_x = halves_x if rule.room(len(x_axis)) else []
        new_y = halves_y if rule.room(len(y_axis)) else []
        unchecked_x += [h for h in halves_x if h not in new_x]
        unchecked_y += [h for h in halves_y if h not in new_y]
        centres = _two_state_cells(x_axis, y_axis, values, states)
        if not sx and not sy and not centres:
            break
    table = _table(x_axis, y_axis, values)
    worst, misses = None, []
    for (x, y), v in sorted(values.items()):
        if x in x_axis and y in y_axis:
            continue
        err = abs(grid.interp2(table, x, y) - v)
        worst = err if worst is None or err > worst else worst
        if err > limit_ps:
            misses.append((x, y, err))
    return Refined(
        index_1=x_axis, index_2=y_axis, values=table.values,
        added_1=[x for x in x_axis if x not in shipped_1], added_2=[y for y in y_axis if y not in shipped_2],
        worst_midpoint_ps=worst, misses=misses, rounds=rounds, measured=len(values),
        unchecked_1=unchecked_x, unchecked_2=unchecked_y, state_centres=state_centres)
