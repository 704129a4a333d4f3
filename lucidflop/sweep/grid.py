"""Delay table grids: the shipped points and the midpoints added where one misses (Method, Delay tables)."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..liberty import Table, interp2
from ..measure import MeasureError

# The loop fills axes up to 9 points first and takes the rest of the dense axis only where a midpoint
# still misses. With that room from the start it would grow a 9-point axis further instead of turning to
# the other one, and change tables that meet the limit within 9 points.
FIRST_POINTS = 9


def dense_axis(shipped: list[float]) -> list[float]:
    """The shipped points with every arithmetic midpoint between them."""
    if len(shipped) < 2 or any(b <= a for a, b in zip(shipped, shipped[1:])):
        raise MeasureError(f"an index must hold at least two increasing points: {shipped}")
    out = []
    for a, b in zip(shipped, shipped[1:]):
        out += [a, (a + b) / 2]
    return out + [shipped[-1]]


@dataclass
class Miss:
    x: float
    y: float
    measured: float
    interpolated: float

    @property
    def pct(self) -> float:
        return abs(self.interpolated - self.measured) / abs(self.measured) * 100.0

    @property
    def abs_diff(self) -> float:
        return abs(self.interpolated - self.measured)


@dataclass
class Chosen:
    table: Table
    added_1: list[float]
    added_2: list[float]
    misses: list[Miss]  # midpoints still past the limit (none when the grid met it)
    worst: Miss | None  # the largest remaining midpoint error, within the limit or not; None on a full grid


def _checked(dense, x: list[float], y: list[float]) -> np.ndarray:
    dense = np.asarray(dense, dtype=float)
    if dense.shape != (len(x), len(y)) or not np.all(np.isfinite(dense)):
        raise MeasureError(f"dense table shape {dense.shape} does not fit axes {len(x)}x{len(y)} or holds NaN")
    return dense


def _table(dense: np.ndarray, x: list[float], y: list[float], i_sel: list[int], j_sel: list[int]) -> Table:
    return Table(index_1=[x[i] for i in i_sel], index_2=[y[j] for j in j_sel],
                 values=[[float(dense[i, j]) for j in j_sel] for i in i_sel])


def _misses(dense, x, y, i_sel, j_sel, limit_pct, limit_abs):
    t = _table(dense, x, y, i_sel, j_sel)
    out = []
    for i in range(len(x)):
        for j in range(len(y)):
            if i in i_sel and j in j_sel:
                continue
            m = Miss(x[i], y[j], float(dense[i, j]), interp2(t, x[i], y[j]))
            out.append((m, i, j))
    def over(m: Miss) -> bool:
        return (limit_pct is not None and m.pct > limit_pct) or (limit_abs is not None and m.abs_diff > limit_abs)
    return t, out, over


def choose(dense: np.ndarray, x: list[float], y: list[float], *, limit_pct: float | None = None,
           limit_abs: float | None = None, max_points: int | None = None) -> Chosen:
    """Pick the table from dense values on the axes x (dense_axis of the shipped index 1) and y.

    Starts from the shipped points (even positions); while a midpoint misses the bilinear value by more
    than the limit, adds the worst one's index point on the axis whose addition removes the larger
    error (both when it is a centre point and both axes have room), up to FIRST_POINTS an axis and then,
    while a midpoint still misses, up to max_points (every dense point of the axis when None).
    """
    dense = _checked(dense, x, y)
    if (limit_pct is None) == (limit_abs is None):
        raise MeasureError("give one limit: limit_pct (delays, slews) or limit_abs (constraints)")
    full_1 = len(x) if max_points is None else max_points
    full_2 = len(y) if max_points is None else max_points
    room_1, room_2 = min(FIRST_POINTS, full_1), min(FIRST_POINTS, full_2)
    i_sel = list(range(0, len(x), 2))
    j_sel = list(range(0, len(y), 2))
    while True:
        t, found, over = _misses(dense, x, y, i_sel, j_sel, limit_pct, limit_abs)
        key = (lambda m: m.pct) if limit_pct is not None else (lambda m: m.abs_diff)
        bad = sorted([f for f in found if over(f[0])], key=lambda f: -key(f[0]))
        placed = False
        for m, i, j in bad:
            options = []
            if i not in i_sel and len(i_sel) < room_1:
                options.append(("x", i))
            if j not in j_sel and len(j_sel) < room_2:
                options.append(("y", j))
            if not options:
                continue
            best = None
            for axis, k in options:
                ii = sorted(i_sel + [k]) if axis == "x" else i_sel
                jj = sorted(j_sel + [k]) if axis == "y" else j_sel
                tt = _table(dense, x, y, ii, jj)
                err = abs(interp2(tt, m.x, m.y) - m.measured)
                if best is None or err < best[0]:
                    best = (err, axis, k)
            _, axis, k = best
            if axis == "x":
                i_sel = sorted(i_sel + [k])
            else:
                j_sel = sorted(j_sel + [k])
            placed = True
            break
        if not placed and bad and (room_1, room_2) != (full_1, full_2):
            room_1, room_2 = full_1, full_2
            continue
        if not placed:
            worst = max((f[0] for f in found), key=key, default=None)
            return Chosen(
                table=t,
                added_1=[x[i] for i in i_sel if i % 2],
                added_2=[y[j] for j in j_sel if j % 2],
                misses=[f[0] for f in bad],
                worst=worst,
            )


def past_bound(dense: np.ndarray, x: list[float], y: list[float], table: Table, bound_pct: float,
               bound_abs: float) -> list[Miss]:
    """Every dense point off the table's grid whose bilinear value misses it by more than bound_pct of
    the measured value or bound_abs, whichever is larger; the worst against its bound first."""
    dense = _checked(dense, x, y)
    on_1, on_2 = set(table.index_1), set(table.index_2 or [])
    if not on_1 <= set(x) or not on_2 <= set(y):
        raise MeasureError(f"the table's grid {table.index_1} x {table.index_2} is not drawn from the dense axes")

    def allowed(m: Miss) -> float:
        return max(bound_pct / 100.0 * abs(m.measured), bound_abs)

    out = []
    for i, xi in enumerate(x):
        for j, yj in enumerate(y):
            if xi in on_1 and yj in on_2:
                continue
            m = Miss(xi, yj, float(dense[i, j]), interp2(table, xi, yj))
            if m.abs_diff > allowed(m):
                out.append(m)
    return sorted(out, key=lambda m: -m.abs_diff / allowed(m))
