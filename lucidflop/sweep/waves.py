"""Stimulus planning: straight ramps (the header's driver_model "ramp") placed by their threshold time.

Pure functions of numbers, tested without ngspice. Times in seconds, slews are Liberty index slews
(the threshold-to-threshold time divided by slew_derate_from_library, in seconds).
"""

from __future__ import annotations

from dataclasses import dataclass

from ..measure import MeasureError, Thresholds


def ramp_s(slew_s: float, th: Thresholds, direction: str) -> float:
    """0-100% time of a straight ramp whose lower-to-upper threshold time is the index slew.

    Liberty: measured threshold slew = table slew * slew_derate_from_library.
    """
    if slew_s <= 0:
        raise MeasureError(f"slew must be positive, got {slew_s}")
    lo, hi = (th.slew_lower_rise, th.slew_upper_rise) if direction == "rise" else (
        th.slew_lower_fall, th.slew_upper_fall)
    return slew_s * th.slew_derate / (hi - lo)


@dataclass(frozen=True)
class Edge:
    t_th: float  # time at which the ramp crosses the input threshold
    direction: str  # 'rise' | 'fall'
    slew_s: float


def edge_span(e: Edge, th: Thresholds) -> tuple[float, float]:
    """(start, end) of the ramp of edge e."""
    r = ramp_s(e.slew_s, th, e.direction)
    f = th.input_rise if e.direction == "rise" else 1.0 - th.input_fall
    start = e.t_th - f * r
    return start, start + r


def pwl(v0_high: bool, edges: list[Edge], th: Thresholds) -> list[tuple[float, float]]:
    """PWL points (t, V) for a signal that starts at a rail and makes the given edges in time order.

    Edges must alternate in direction, start from the right rail and not overlap.
    """
    level = th.vdd if v0_high else 0.0
    pts: list[tuple[float, float]] = [(0.0, level)]
    for e in edges:
        want = "fall" if level > 0 else "rise"
        if e.direction != want:
            raise MeasureError(f"edge at {e.t_th:.6g} s is a {e.direction}; the signal is due to {want}")
        start, end = edge_span(e, th)
        if start <= pts[-1][0]:
            raise MeasureError(f"edge at {e.t_th:.6g} s starts at {start:.6g} s, not after {pts[-1][0]:.6g} s")
        target = 0.0 if level > 0 else th.vdd
        pts += [(start, level), (end, target)]
        level = target
    return pts


def pwl_vector(points: list[tuple[float, float]]) -> str:
    """`[ t0 v0 t1 v1 ... ]` for `alter @vX[pwl] = ...` (times to 1e-16 s)."""
    return "[ " + " ".join(f"{t:.10e} {v:.6g}" for t, v in points) + " ]"


def settle_s(load_f: float) -> float:
    """Time allowed for an output to make its clock-to-output swing and settle, for a load in farads.

    1 ns plus 20 ns per pF: the shipped dfxtp_1 table's slowest output (1.5 ns slew into 162 fF) takes
    about 2.5 ns from 0 to 100%; this allows 4.2 ns there. The probe's classification catches an
    output that has not settled (it is then an error, never a default).
    """
    return 1e-9 + 20e-9 * (load_f / 1e-12)


def tmax_s(load_f: float) -> float:
    """Largest transient step: 1 ps up to about 5 fF (output slews near 10 ps), up to 5 ps at large loads.

    Measured on dfxtp_1 (tt, plain): at slew 10 ps and 0.5 fF a 5 ps cap moved the 20-80% output slew
    from 14.7 to 15.0 ps against 1 ps; at 0.65 ns and 62 fF delays and slews moved under 0.2 ps.
    """
    return min(5e-12, max(1e-12, 2e-13 * (load_f / 1e-15)))


@dataclass(frozen=True)
class DelayPlan:
    """One transient measuring CLK->Q cell_rise and cell_fall: three clock edges E1 (captures D=0),
    E2 (captures D=1: Q rises), E3 (captures D=0: Q falls). D moves midway between edges, a full
    half-period away from every rising clock edge."""

    clk: list[tuple[float, float]]
    d: list[tuple[float, float]]
    e2: float
    e3: float
    half: float
    tstop: float
    tmax: float


def delay_plan(related_slew_s: float, load_f: float, th: Thresholds, d_slew_s: float = 10e-12) -> DelayPlan:
    rr = ramp_s(related_slew_s, th, "rise")
    rf = ramp_s(related_slew_s, th, "fall")
    ramp = max(rr, rf)
    half = ramp + settle_s(load_f)
    e1 = 50e-12 + rr
    e2 = e1 + 2 * half
    e3 = e2 + 2 * half
    clk_edges = []
    for e in (e1, e2, e3):
        clk_edges += [Edge(e, "rise", related_slew_s), Edge(e + half, "fall", related_slew_s)]
    clk = pwl(False, clk_edges[:-1], th)
    d = pwl(False, [Edge(e1 + half, "rise", d_slew_s), Edge(e2 + half, "fall", d_slew_s)], th)
    return DelayPlan(clk, d, e2, e3, half, e3 + half, tmax_s(load_f))


@dataclass(frozen=True)
class ConstraintPlan:
    """One probe of a flop's constraint against a rising clock edge at t_clk.

    The first clock edge E1 captures `start_q`; D then takes `before` (its value up to the tested edge)
    and makes the tested transition at t_clk - offset (setup: offset = delta, D before CLK positive) or
    t_clk + offset (hold: offset = eta, D after CLK positive)."""

    clk: list[tuple[float, float]]
    d: list[tuple[float, float]]
    t_clk: float
    t_d: float
    tstop: float
    tmax: float


def constraint_timing(related_slew_s: float, constrained_slew_s: float, load_f: float, th: Thresholds,
                      reach_s: float) -> tuple[float, float, float]:
    """(t_e1, t_clk, window) for probes whose D edge lies up to reach_s before or after the tested edge."""
    rr = ramp_s(related_slew_s, th, "rise")
    rf = ramp_s(related_slew_s, th, "fall")
    rd = max(ramp_s(constrained_slew_s, th, "rise"), ramp_s(constrained_slew_s, th, "fall"))
    settle = settle_s(load_f)
    e1 = 50e-12 + rr
    e1_fall = e1 + rr + settle
    clk_low = e1_fall + rf
    # the tested edge: late enough that a D edge reach_s early starts after CLK is low again and after
    # a first D move (start_q != before) has settled, and that Q of E1 has settled
    t_clk = max(clk_low + 100e-12 + rd + reach_s + rd, e1 + 2 * (rr + settle))
    window = rr + settle + 1e-9
    return e1, t_clk, window


def constraint_plan(kind: str, offset_s: float, *, related_slew_s: float, constrained_slew_s: float,
                    load_f: float, th: Thresholds, d_edge: str, start_q_high: bool, reach_s: float
                    ) -> ConstraintPlan:
    """kind 'setup' or 'hold'; d_edge is the constrained transition ('rise': D goes 0 -> 1)."""
    if kind not in ("setup", "hold"):
        raise MeasureError(f"kind must be setup or hold, got {kind!r}")
    if abs(offset_s) > reach_s:
        raise MeasureError(f"offset {offset_s:.6g} s lies beyond the plan's reach {reach_s:.6g} s")
    e1, t_clk, window = constraint_timing(related_slew_s, constrained_slew_s, load_f, th, reach_s)
    rr = ramp_s(related_slew_s, th, "rise")
    settle = settle_s(load_f)
    clk = pwl(False, [Edge(e1, "rise", related_slew_s), Edge(e1 + rr + settle, "fall", related_slew_s),
                      Edge(t_clk, "rise", related_slew_s)], th)
    before_high = d_edge == "fall"  # D's value before the tested transition
    t_d = t_clk - offset_s if kind == "setup" else t_clk + offset_s
    d_edges = []
    level = start_q_high  # D holds start_q through E1
    if level != before_high:
        rf = ramp_s(related_slew_s, th, "fall")
        move = "fall" if level else "rise"
        start = e1 + rr + settle + rf + 50e-12  # the move starts once CLK is low again
        f = th.input_rise if move == "rise" else 1.0 - th.input_fall
        d_edges.append(Edge(start + f * ramp_s(constrained_slew_s, th, move), move, constrained_slew_s))
    d_edges.append(Edge(t_d, d_edge, constrained_slew_s))
    d = pwl(start_q_high, d_edges, th)
    tstop = max(t_clk + window, t_d + ramp_s(constrained_slew_s, th, d_edge) + window)
    return ConstraintPlan(clk, d, t_clk, t_d, tstop, tmax_s(load_f))
