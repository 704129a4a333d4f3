"""Table lookup as OpenSTA does it for delay_model table_lookup.

OpenSTA's table model (Table1::findValue, Table2::findValue, TableAxis::findAxisIndex):
the axis interval is found by bisection; a point below the first index uses the first interval and
a point above the last uses the last, so outside the grid the lookup extrapolates linearly from the
end interval; an axis of one point is constant. In two axes the value is bilinear:

    v = (1-dx1)(1-dx2) v00 + dx1 (1-dx2) v10 + dx1 dx2 v11 + (1-dx1) dx2 v01

with dx = (x - x_lower) / (x_upper - x_lower). OpenSTA computes in float (32 bit); this module
in double, so the two agree to float rounding.
"""

from __future__ import annotations

import math
from bisect import bisect_right
from typing import Sequence

from lucidflop.liberty.model import Table
from lucidflop.liberty.parse import LibertyError


def _check_axis(index: Sequence[float], what: str) -> None:
    if len(index) == 0:
        raise LibertyError(f"{what}: empty index")
    for x in index:
        if not math.isfinite(x):
            raise LibertyError(f"{what}: index holds {x!r}")
    for a, b in zip(index, index[1:]):
        if not b > a:
            raise LibertyError(f"{what}: index is not strictly increasing ({a} then {b})")


def axis_interval(index: Sequence[float], x: float) -> int:
    """Lower end k of the interval [index[k], index[k+1]] used for x (OpenSTA's findAxisIndex)."""
    n = len(index)
    if n <= 1 or x <= index[0]:
        return 0
    if x >= index[-1]:
        return n - 2
    return bisect_right(index, x) - 1


def _frac(index: Sequence[float], k: int, x: float) -> float:
    return (x - index[k]) / (index[k + 1] - index[k])


def interp1(index: Sequence[float], values: Sequence[float], x: float) -> float:
    """Linear interpolation in one axis; linear extrapolation from the end interval outside it."""
    _check_axis(index, "interp1")
    if len(values) != len(index):
        raise LibertyError(f"interp1: {len(values)} values for {len(index)} index points")
    if not math.isfinite(x):
        raise LibertyError(f"interp1: point {x!r} is not finite")
    if len(index) == 1:
        return float(values[0])
    k = axis_interval(index, x)
    d = _frac(index, k, x)
    return (1.0 - d) * values[k] + d * values[k + 1]


def interp2(table: Table, x: float, y: float) -> float:
    """Bilinear lookup at (x on index_1, y on index_2), extrapolating linearly outside the grid."""
    if table.index_2 is None:
        raise LibertyError("interp2: table has no index_2 (use interp1)")
    i1, i2, v = table.index_1, table.index_2, table.values
    _check_axis(i1, "interp2 index_1")
    _check_axis(i2, "interp2 index_2")
    if len(v) != len(i1) or any(len(row) != len(i2) for row in v):
        raise LibertyError(f"interp2: values are not {len(i1)}x{len(i2)}")
    if not (math.isfinite(x) and math.isfinite(y)):
        raise LibertyError(f"interp2: point ({x!r}, {y!r}) is not finite")
    n1, n2 = len(i1), len(i2)
    if n1 == 1 and n2 == 1:
        return float(v[0][0])
    if n1 == 1:
        return interp1(i2, v[0], y)
    if n2 == 1:
        return interp1(i1, [row[0] for row in v], x)
    k1, k2 = axis_interval(i1, x), axis_interval(i2, y)
    d1, d2 = _frac(i1, k1, x), _frac(i2, k2, y)
    return (
        (1.0 - d1) * (1.0 - d2) * v[k1][k2]
        + d1 * (1.0 - d2) * v[k1 + 1][k2]
        + d1 * d2 * v[k1 + 1][k2 + 1]
        + (1.0 - d1) * d2 * v[k1][k2 + 1]
    )
