"""Setup by the D-Q minimum (rule A) and the D-Q arithmetic.

First paper ("Statistical Design Framework of Submicron Flip-Flop Circuits Considering Process
Variations", Section II.A): D-Q equals setup plus clk-Q. Rule A takes the offset delta that minimises
D-Q(delta) = delta + clk_q(delta), from a least-squares parabola over at least 5 points spanning at least
+-2 ps (design review R10: over +-0.1 ps the curvature is below the simulator's noise).
"""

from dataclasses import dataclass

import numpy as np

from lucidflop.measure import _checks
from lucidflop.measure.errors import MeasureError


@dataclass(frozen=True)
class RuleA:
    setup: float       # offset at the fitted D-Q minimum, s
    d_q: float         # fitted D-Q at that offset, s
    clk_q: float       # d_q - setup, s
    n_points: int      # points fitted
    curvature: float   # d2(D-Q)/d(delta)2 of the fit, 1/s (0.17 per ps = 1.7e11 per s)


def d_q(offset, clk_q) -> float:
    """D-Q = offset + clk-Q (delta = t50(CLK) - t50(D), clk_q = t_last50(Q) - t50(CLK))."""
    return _checks.number("offset", offset) + _checks.number("clk_q", clk_q)


def rule_a_offsets(center, half_span=3e-12, n=7) -> list[float]:
    """n offsets evenly spaced over [center - half_span, center + half_span]."""
    c = _checks.number("center", center)
    h = _checks.positive("half_span", half_span)
    count = _checks.count("n", n, minimum=3)
    return [float(x) for x in np.linspace(c - h, c + h, count)]


def _no_minimum(reason: str) -> MeasureError:
    return MeasureError(f"D-Q has no minimum: {reason}")


def rule_a(offsets, d_q, *, min_points=5, min_half_span=2e-12) -> RuleA:
    """The offset minimising D-Q, from a least-squares parabola over all given points.

    The points (in any order, no offset twice) must number at least min_points and span at least
    2 * min_half_span; their discrete minimum must lie inside (not at either end), the fitted
    curvature must be positive and the vertex must lie within the sampled offsets. Otherwise
    MeasureError("D-Q has no minimum ...").
    """
    x = _checks.array("offsets", offsets)
    y = _checks.array("d_q", d_q)
    if x.size != y.size:
        raise MeasureError(f"offsets and d_q differ in length: {x.size} and {y.size}")
    need = _checks.count("min_points", min_points, minimum=3)
    half = _checks.positive("min_half_span", min_half_span)
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0.0):
        raise MeasureError("offsets hold the same offset twice")
    if x.size < need:
        raise _no_minimum(f"{x.size} points, at least {need} needed")
    span = x[-1] - x[0]
    if span < 2.0 * half:
        raise _no_minimum(
            f"the points span {span * 1e12:.6g} ps, at least {2.0 * half * 1e12:.6g} ps (+-{half * 1e12:.6g} ps) needed"
        )
    i = int(np.argmin(y))
    if i == 0 or i == x.size - 1:
        side = "smallest" if i == 0 else "largest"
        raise _no_minimum(
            f"the least D-Q ({y[i] * 1e12:.6g} ps) is at the {side} sampled offset {x[i] * 1e12:.6g} ps"
        )
    # Fit in scaled units around the discrete minimum: u = (x - x_i) / span keeps the system well conditioned.
    u = (x - x[i]) / span
    a_mat = np.column_stack([u * u, u, np.ones_like(u)])
    (c2, c1, c0), *_ = np.linalg.lstsq(a_mat, y, rcond=None)
    if not c2 > 0.0:
        raise _no_minimum(f"the fitted parabola opens downwards or is flat (curvature {2.0 * c2 / span ** 2:.6g} per s)")
    u_min = -c1 / (2.0 * c2)
    setup = float(x[i] + u_min * span)
    if not x[0] <= setup <= x[-1]:
        raise _no_minimum(
            f"the fitted vertex {setup * 1e12:.6g} ps lies outside the sampled offsets "
            f"[{x[0] * 1e12:.6g}, {x[-1] * 1e12:.6g}] ps"
        )
    dq_min = float(c0 - c1 * c1 / (4.0 * c2))
    return RuleA(setup=setup, d_q=dq_min, clk_q=dq_min - setup, n_points=int(x.size),
                 curvature=float(2.0 * c2 / span ** 2))
