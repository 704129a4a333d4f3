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


def ramp_fraction(direction: str, th: Thresholds) -> float:
    """Share of a ramp's 0-100% time before it crosses the input threshold."""
    return th.input_rise if direction == "rise" else 1.0 - th.input_fall


@dataclass(frozen=True)
class Edge:
    t_th: float  # time at which the ramp crosses the input threshold
    direction: str  # 'rise' | 'fall'
    slew_s: float


def edge_span(e: Edge, th: Thresholds) -> tuple[float, float]:
    """(start, end) of the ramp of edge e."""
    r = ramp_s(e.slew_s, th, e.direction)
    f = ramp_fraction(e.direction, th)
    start = e.t_th - f * r
    return start, start + r


TIME_GRID_S = 1e-15


def on_grid(t: float) -> float:
    """t rounded to 1 fs. ngspice-45 stopped with "Timestep too small" at PWL corners that fell between
    femtoseconds (dfxtp_1 setup at 0.255 ns slews, tmax 2 ps), and ran the same stimulus on the 1 fs
    grid (tests/ngspice/test_dfxtp_plain.py holds the case)."""
    return round(t / TIME_GRID_S) * TIME_GRID_S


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
        start, end = (on_grid(x) for x in edge_span(e, th))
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
    """Largest transient step of a delay point: 2 ps below 9 fF, 4 ps from 9 fF up.

    The halving runs of `make bench-tmax` (run bench-tmax-b400c9481650, dfxtp_1 plain, tt) chose 2 ps at
    (0.01 ns, 0.5 fF) and 4 ps at (0.122 ns, 9.0 fF) and (1.5 ns, 162 fF): the largest step whose
    delays and transitions move less than 0.1 ps against half of it.
    """
    return 2e-12 if load_f < 9e-15 else 4e-12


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


def delay_plan(related_slew_s: float, load_f: float, th: Thresholds, d_slew_s: float = 10e-12,
               tmax: float | None = None) -> DelayPlan:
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
    return DelayPlan(clk, d, e2, e3, half, on_grid(e3 + half), tmax_s(load_f) if tmax is None else tmax)


@dataclass(frozen=True)
class ClearPlan:
    """One transient measuring an asynchronous clear: E1 captures D = 1 on fast ramps, CLK falls, and
    the clear pin falls at t_clear. Q must be high from t_ready on."""

    clk: list[tuple[float, float]]
    clear: list[tuple[float, float]]
    t_clear: float
    t_ready: float
    tstop: float
    tmax: float


def clear_plan(related_slew_s: float, load_f: float, th: Thresholds, tmax: float | None = None) -> ClearPlan:
    fast = max(ramp_s(PREAMBLE_SLEW_S, th, "rise"), ramp_s(PREAMBLE_SLEW_S, th, "fall"))
    rf = ramp_s(related_slew_s, th, "fall")
    settle = settle_s(load_f)
    e1 = 50e-12 + fast
    e1_fall = e1 + fast + settle
    t_ready = e1_fall + fast
    t_clear = t_ready + rf + settle
    clk = pwl(False, [Edge(e1, "rise", PREAMBLE_SLEW_S), Edge(e1_fall, "fall", PREAMBLE_SLEW_S)], th)
    clear = pwl(True, [Edge(t_clear, "fall", related_slew_s)], th)
    return ClearPlan(clk, clear, t_clear, t_ready, on_grid(t_clear + rf + settle),
                     tmax_s(load_f) if tmax is None else tmax)


# The first clock edge and the first D move only set the starting state, so they ramp at the smallest
# index slew whatever the tested slews are; that keeps a probe at 1.5 ns slews from spending 5 ns on them.
PREAMBLE_SLEW_S = 10e-12
CLK_LOW_S = 100e-12  # least time CLK is low before the tested edge starts
# The tested clock edge comes at least 2 ns after the first one. Some inner nodes settle for
# nanoseconds after the first capture and the first D move: with the tested edge as early as the offsets
# allowed, extracted dfxtp_1's setup rise with Q starting high came out 7.0 ps against 34.5 ps after
# 4 ns. From 2 ns every state of extracted dfxtp_1 was within 0.07 ps of its value after 4 ns (run
# bench-quiet-5f27904de1cb, 10 ps slews); two states of the plain netlist still moved 0.25 and 0.31 ps.
QUIET_S = 2e-9


def capture_settle_s(load_f: float) -> float:
    """Time allowed for the first clock edge's capture to reach its rail before a constraint probe's
    tested edges: 0.3 ns plus 20 ns per pF. The probe refuses a starting Q more than 1% of VDD off its
    rail, so a capture that has not settled is an error, never a wrong offset."""
    return 0.3e-9 + 20e-9 * (load_f / 1e-12)


# Probe start from a snapshot of the state's history (Method, Probe start): the
# setters hold every inner node until PIN_UNTIL_S, their enable is exactly 0 from RELEASED_S, and the
# tested edges start no earlier than EDGES_FROM_S.
PIN_UNTIL_S = 2e-12
RELEASED_S = 5e-12
EDGES_FROM_S = 10e-12


@dataclass(frozen=True)
class ConstraintPlan:
    """One probe of a flop's constraint against a rising clock edge at t_clk.

    From the history: the first clock edge E1 captures the starting Q; the tested pin then takes its old
    level and makes the tested transition at t_clk - offset (setup: offset = delta, positive before CLK)
    or t_clk + offset (hold: offset = eta, positive after CLK). The tested edge comes QUIET_S after the
    first one, or as early as the offset of `place_for` allows where that is later. From a snapshot:
    CLK low and the tested pin at its old level from t = 0, the inner nodes pinned to the history's end,
    and the tested edges from EDGES_FROM_S on."""

    clk: list[tuple[float, float]]
    d: list[tuple[float, float]]
    t_clk: float
    t_d: float
    t_ready: float  # start of the tested edges: Q must sit at its rail here
    tstop: float
    tmax: float


@dataclass(frozen=True)
class HistoryPlan:
    """The history of a state: the first capture on fast ramps, the tested pin's move to its old level,
    and the quiet time; the snapshot is every inner node's voltage at tstop."""

    clk: list[tuple[float, float]]
    d: list[tuple[float, float]]
    tstop: float
    tmax: float
    sides: tuple[tuple[str, list[tuple[float, float]]], ...] = ()  # side pins held elsewhere at E1


def lead_s(kind: str, offset_s: float) -> float:
    """How far the tested pin's edge lies before the clock edge (50% to 50%)."""
    if kind in ("setup", "recovery"):
        return offset_s
    if kind in ("hold", "removal"):
        return -offset_s
    raise MeasureError(f"kind must be setup, hold, recovery or removal, got {kind!r}")


@dataclass(frozen=True)
class _Preamble:
    clk: list[Edge]  # E1 rise and fall
    d: list[Edge]  # the tested pin's move to its old level, if any
    clk_from: float  # CLK may start its tested edge from here
    d_free: float  # the tested pin may start its tested edge from here
    quiet_end: float  # the tested clock edge's threshold time comes no earlier
    d_first_high: bool = False  # the tested pin's level at E1
    sides: tuple[tuple[str, bool, Edge], ...] = ()  # (pin, level at E1, its move to the state's level)


def _preamble(d_edge: str, start_q_high: bool, load_f: float, th: Thresholds,
              clock_idle: bool = False, first_pin_high: bool | None = None,
              first_side: tuple[tuple[str, bool], ...] = ()) -> _Preamble:
    """E1 captures start_q_high: the tested pin at that level (first_pin_high None), or at
    first_pin_high with the side pins of first_side at their given levels; after E1 every pin that was
    elsewhere moves to its state's level at once (states.first_capture)."""
    fast = max(ramp_s(PREAMBLE_SLEW_S, th, "rise"), ramp_s(PREAMBLE_SLEW_S, th, "fall"))
    settle = capture_settle_s(load_f)
    e1 = 50e-12 + fast
    e1_fall = e1 + fast + settle
    clk_low = e1_fall + fast
    old_high = d_edge == "fall"
    first = start_q_high if first_pin_high is None else first_pin_high
    move = first != old_high
    d_free = clk_low + 50e-12 + (fast + 50e-12 if move or first_side else 0.0)

    def move_from(high: bool) -> Edge:
        way = "fall" if high else "rise"
        return Edge(clk_low + 50e-12 + ramp_fraction(way, th) * ramp_s(PREAMBLE_SLEW_S, th, way), way,
                    PREAMBLE_SLEW_S)

    d_edges = [move_from(first)] if move else []
    sides = tuple((p, high, move_from(high)) for p, high in first_side)
    # an idle clock leaves Q to an asynchronous clear held from t = 0, as after power-up
    clk = [] if clock_idle else [Edge(e1, "rise", PREAMBLE_SLEW_S), Edge(e1_fall, "fall", PREAMBLE_SLEW_S)]
    return _Preamble(clk, d_edges, max(clk_low + CLK_LOW_S, d_free), d_free,
                     max(e1 + 2 * (fast + settle), e1 + QUIET_S), first, sides)


def first_sides(pre: _Preamble, th: Thresholds) -> list[tuple[str, list[tuple[float, float]]]]:
    """(pin, PWL) of each side pin held elsewhere at E1: its level there, then its move."""
    return [(p, pwl(high, [edge], th)) for p, high, edge in pre.sides]


def history_plan(d_edge: str, start_q_high: bool, load_f: float, th: Thresholds, tmax_s: float,
                 clock_idle: bool = False, first_pin_high: bool | None = None,
                 first_side: tuple[tuple[str, bool], ...] = ()) -> HistoryPlan:
    """The history run of a state; a probe from its snapshot is a history probe less this part."""
    if d_edge not in ("rise", "fall"):
        raise MeasureError(f"d_edge must be rise or fall, got {d_edge!r}")
    pre = _preamble(d_edge, start_q_high, load_f, th, clock_idle, first_pin_high, first_side)
    return HistoryPlan(pwl(False, pre.clk, th), pwl(pre.d_first_high, pre.d, th), history_end_s(pre), tmax_s,
                       tuple(first_sides(pre, th)))


def history_end_s(pre: _Preamble) -> float:
    """Where a snapshot is taken: the quiet time after the first capture is over and D is free."""
    return on_grid(max(pre.quiet_end, pre.clk_from))


def constraint_plan(kind: str, offset_s: float, *, related_slew_s: float, constrained_slew_s: float,
                    load_f: float, th: Thresholds, d_edge: str, start_q_high: bool, window_s: float,
                    tmax_s: float, place_for_s: float | None = None, from_snapshot: bool = False,
                    clock_idle: bool = False, first_pin_high: bool | None = None,
                    first_side: tuple[tuple[str, bool], ...] = ()) -> ConstraintPlan:
    """d_edge is the tested transition ('rise': 0 -> 1); window_s runs from the later of the two edges."""
    lead = lead_s(kind, offset_s)
    place = lead if place_for_s is None else lead_s(kind, place_for_s)
    if place < lead:
        raise MeasureError(
            f"an edge placed for offset {place_for_s:.6g} s leaves no room for offset {offset_s:.6g} s")
    if window_s <= 0 or tmax_s <= 0:
        raise MeasureError(f"window {window_s!r} s and tmax {tmax_s!r} s must be positive")
    rr = ramp_s(related_slew_s, th, "rise")
    rd = max(ramp_s(constrained_slew_s, th, "rise"), ramp_s(constrained_slew_s, th, "fall"))
    if from_snapshot:
        clk_edges, d_edges, d_high, origin = [], [], d_edge == "fall", 0.0
    else:
        pre = _preamble(d_edge, start_q_high, load_f, th, clock_idle, first_pin_high, first_side)
        clk_edges, d_edges, d_high = list(pre.clk), list(pre.d), pre.d_first_high
        origin = history_end_s(pre)

    # the tested edges from EDGES_FROM_S after the snapshot's time, as early as the placing offset allows
    t_clk = origin + EDGES_FROM_S + max(th.input_rise * rr, rd + place)
    clk = pwl(False, clk_edges + [Edge(t_clk, "rise", related_slew_s)], th)
    t_d = t_clk - lead
    d = pwl(d_high, d_edges + [Edge(t_d, d_edge, constrained_slew_s)], th)
    t_ready = min(clk[-2][0], d[-2][0])
    tstop = on_grid(max(t_clk, t_d + ramp_s(constrained_slew_s, th, d_edge)) + window_s)
    return ConstraintPlan(clk, d, t_clk, t_d, t_ready, tstop, tmax_s)
