"""Constraint tables of a flop: setup_rising and hold_rising, rise and fall constraint.

Each point is solved in every state of the cell's next_state and the larger value is written (design
review S4). A state whose Q toggles is searched in full first (its search closes by false position on
the clk-Q margin); each other state is probed once at the larger value so far: if it passes there, its
own constraint lies at or below it and the point is settled; if it fails, that state is searched too,
from the failing offset up. The clk_q_ref of a state is measured once per related slew (column), at the
smallest constrained slew, and reused by every point of the column. A search starts warm from solved
neighbours: interpolated between the nearest on either side in the column, else in the row, else
extrapolated from the two nearest. The grid holds the shipped index points, with points added where a
measured midpoint misses bilinear interpolation by more than 1 ps, at most 9 an axis (architecture
section 4; design review R7).
"""

from __future__ import annotations

import math
from collections.abc import Callable, Generator
from dataclasses import dataclass

import numpy as np

from ..measure import MeasureError, warm_between, warm_start
from . import flop, grid, states
from .context import Context

LIMIT_PS = 1.0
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
    for st in sts:
        spec = flop.ProbeSpec(st, related_s, constrained_s, load_f)
        ref = refs[st.name]
        w = warm.get(st.name)
        if best is not None and not full:
            row = flop.judge(ctx, session, cache, spec, ref, best.value_s)
            if row.passed:
                records.append({**_state_record(None, st, best.value_s, 1, w), "start": "one probe at the larger value"})
                continue
            # fails at the larger value so far: its own edge lies above it (that probe is cached)
            half = max(OTHER_HALF_S, (w[0] - best.value_s) if w else 0.0)
            above = (starts or {}).get(st.name) or (best.value_s + half, half)
            res = flop.search(ctx, session, cache, spec, warm=above, ref=ref)
            records.append({**_state_record(res, st, None, res.probes, w, above), "start": "above the larger value"})
        else:
            res = flop.search(ctx, session, cache, spec, warm=w, ref=ref)
            records.append(_state_record(res, st, None, res.probes, w, w))
        if best is None or res.value_s > best.value_s:
            best = res
    return {
        "related_ns": related_s / NS, "constrained_ns": constrained_s / NS,
        "value_ps": best.value_s / PS, "state": best.state.name, "all_states_searched": full,
        "states": sorted(records, key=lambda r: r["state"]),
    }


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


def take_snapshots(ctx: Context, session, cache, keys: list[TableKey], load_f: float) -> int:
    """The snapshot of every state of the tables (architecture section 2, "Probe start"), run once
    before their columns so that each worker reads them from the cache; the number of histories."""
    for key in keys:
        for st in states.constraint_states(ctx.cell, key.pin, key.kind, key.edge):
            flop.take_snapshot(ctx, session, cache, st, load_f)
    return len(ctx.snapshots)


def column_references(ctx: Context, session, cache, key: TableKey, related_s: float, ref_constrained_s: float,
                      load_f: float) -> tuple[dict[str, flop.Reference], dict[str, dict]]:
    """Each state's reference for one column, and its record."""
    refs, ref_records = {}, {}
    for st in states.constraint_states(ctx.cell, key.pin, key.kind, key.edge):
        ref_rows: list[flop.Row] = []
        ref = flop.reference(ctx, session, cache, flop.ProbeSpec(st, related_s, ref_constrained_s, load_f),
                             ref_rows)
        refs[st.name] = ref
        ref_records[st.name] = {"clk_q_ref_ps": ref.clk_q_s / PS, "offset_ps": ref.offset_s / PS,
                                "window_ps": ref.window_s / PS, "probes": len(ref_rows)}
    return refs, ref_records


def solve_column(ctx: Context, session, cache, key: TableKey, related_s: float, constrained_s: list[float],
                 load_f: float, ref_constrained_s: float, known: list[dict], rows: list[dict],
                 full: tuple[float, ...] = ()) -> dict:
    """The points of one column (one related slew), in increasing constrained slew. known: records of
    this column solved before; rows: records of the neighbouring columns (warm starts only); full: the
    constrained slews at which every state is searched in full."""
    sts = states.constraint_states(ctx.cell, key.pin, key.kind, key.edge)
    refs, ref_records = column_references(ctx, session, cache, key, related_s, ref_constrained_s, load_f)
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
        rec = solve_point(ctx, session, cache, key, related_s, y, load_f, refs, warm, full=y in full)
        for srec in rec["states"]:  # how each search started
            srec.setdefault("start", start[srec["state"]])
        column.append((y_ns, rec))
        out.append(rec)
    return {"references": ref_records, "points": out}


# ------------------------------------------------------------------------------------- refinement

@dataclass
class Refined:
    index_1: list[float]  # ns
    index_2: list[float]  # ns
    values: list[list[float]]  # ps, values[i][j] at (index_1[i], index_2[j])
    added_1: list[float]
    added_2: list[float]
    worst_midpoint_ps: float | None  # largest |bilinear - measured| over the measured midpoints
    misses: list[tuple[float, float, float]]  # (x, y, abs error ps) past the limit: the axis was full
    rounds: int
    measured: int  # points measured in all
    unchecked_1: list[tuple[float, float]]  # intervals made when the axis became full: midpoints not measured
    unchecked_2: list[tuple[float, float]]


def _table(x_axis, y_axis, values) -> grid.Table:
    return grid.Table(index_1=list(x_axis), index_2=list(y_axis),
                      values=[[values[(x, y)] for y in y_axis] for x in x_axis])


SPLITS_PER_ROUND = 2  # an axis; the worst misses first, so that points go where the table bends most


def _split(axis: list[float], wanted: dict[tuple[float, float], float], max_points: int) -> list[tuple[float, float]]:
    """Split the worst wanted intervals of axis, at most SPLITS_PER_ROUND while it has room; those split
    leave `wanted` and are returned."""
    done = []
    for (a, b), _ in sorted(wanted.items(), key=lambda kv: (-kv[1], kv[0])):
        if len(axis) >= max_points or len(done) == SPLITS_PER_ROUND:
            break
        axis.append((a + b) / 2)
        done.append((a, b))
        del wanted[(a, b)]
    axis.sort()
    return done


def refine(shipped_1: list[float], shipped_2: list[float],
           measure: Callable[[list[tuple[float, float]]], dict[tuple[float, float], float]],
           limit_ps: float = LIMIT_PS, max_points: int = grid.MAX_POINTS) -> Refined:
    """refine_rounds with a measure callback: measure(points) -> {(x, y): value_ps} (ns)."""
    rounds = refine_rounds(shipped_1, shipped_2, limit_ps, max_points)
    need = next(rounds)
    while True:
        try:
            need = rounds.send(measure(need))
        except StopIteration as stop:
            return stop.value


def refine_rounds(shipped_1: list[float], shipped_2: list[float], limit_ps: float = LIMIT_PS,
                  max_points: int = grid.MAX_POINTS) -> Generator[list, dict, Refined]:
    """Choose a table's grid from the shipped index points.

    Round 1 measures the dense grid of the shipped points: every index point, every midpoint on every
    line and every cell centre. A later round measures the grid points it lacks and the midpoints of
    the intervals split in the round before, on the shipped lines of the other axis. An interval whose
    midpoint misses bilinear interpolation by more than limit_ps is split there (a centre splits the
    axis that leaves it the smaller error, both where neither is within the limit): the worst misses
    seen so far first, SPLITS_PER_ROUND an axis a round, while the axis has fewer than max_points.
    The intervals made by the splits that fill an axis are not checked (no split could follow); they
    are returned as unchecked. Rounds end when nothing is split. A generator: it yields the points
    (x, y) in ns that a round needs, takes {(x, y): value_ps} for them, and returns the Refined table."""
    x_axis, y_axis = list(shipped_1), list(shipped_2)
    grid.dense_axis(x_axis), grid.dense_axis(y_axis)  # increasing, two points or more
    values: dict[tuple[float, float], float] = {}
    new_x = list(zip(x_axis, x_axis[1:]))
    new_y = list(zip(y_axis, y_axis[1:]))
    wx: dict[tuple[float, float], float] = {}  # intervals whose measured midpoint misses: worst miss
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
        if first:
            for a, b in new_x:
                for c, d in new_y:
                    checks.append((((a + b) / 2, (c + d) / 2), (a, b), (c, d)))
        want = [(x, y) for x in x_axis for y in y_axis] + [p for p, _, _ in checks]
        need = list(dict.fromkeys(p for p in want if p not in values))
        if need:
            got = yield need
            missing = [p for p in need if p not in got]
            if missing:
                raise MeasureError(f"the measurement returned no value at {missing[:3]}")
            values.update({p: float(got[p]) for p in need})
        table = _table(x_axis, y_axis, values)
        for p, ix, iy in checks:
            err = abs(grid.interp2(table, *p) - values[p])
            if err > limit_ps:
                if ix is not None and iy is not None:
                    # a centre: split the axis that leaves the smaller error there, both if neither will do
                    (a, b), (c, d) = ix, iy
                    v = values[p]
                    left_x = abs((values[(p[0], c)] + values[(p[0], d)]) / 2 - v)
                    left_y = abs((values[(a, p[1])] + values[(b, p[1])]) / 2 - v)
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
        sx = _split(x_axis, wx, max_points)
        sy = _split(y_axis, wy, max_points)
        if not sx and not sy:
            break
        halves_x = [h for a, b in sx for h in ((a, (a + b) / 2), ((a + b) / 2, b))]
        halves_y = [h for c, d in sy for h in ((c, (c + d) / 2), ((c + d) / 2, d))]
        # a full axis can't be split again: the midpoints of its new intervals would only be reported
        new_x = halves_x if len(x_axis) < max_points else []
        new_y = halves_y if len(y_axis) < max_points else []
        unchecked_x += [h for h in halves_x if h not in new_x]
        unchecked_y += [h for h in halves_y if h not in new_y]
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
        unchecked_1=unchecked_x, unchecked_2=unchecked_y)
