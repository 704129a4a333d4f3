"""Signed-offset bracket search and bisection (design review R1) on synthetic pass/fail edges."""

import math

import pytest

from lucidflop.measure import MeasureError, bisection_count, find_edge, warm_between, warm_start

PS = 1e-12
RES = 0.1 * PS


def edge_probe(edge):
    """A probe that passes at and above `edge` (s) and fails below it."""
    return lambda offset: offset >= edge


def floor_of(related_slew, constrained_slew):
    """-(related ramp + constrained ramp), each ramp 0-100% = 20-80% slew / 0.6."""
    return -(related_slew / 0.6 + constrained_slew / 0.6)


def rounding(res):
    """Float rounding of the bisection's midpoints: a few ulp of the offsets (1e-26 s at 100 ps)."""
    return 4 * math.ulp(max(abs(res.value), abs(res.fail_offset)))


def check_result(res, edge, resolution=RES):
    assert res.fail_offset < edge <= res.value
    assert res.value - res.fail_offset <= resolution + rounding(res)
    assert res.value - edge <= resolution + rounding(res)
    assert res.steps == len(res.probes)
    for p in res.probes:              # every probe agrees with the bracket it produced
        assert p.passed == (p.offset >= edge)
        assert (p.offset >= res.value) if p.passed else (p.offset <= res.fail_offset)


# --- cold start -----------------------------------------------------------------------------------

def test_cold_start_positive_edge_and_its_probe_count():
    edge = 71.3 * PS
    res = find_edge(edge_probe(edge), far=500 * PS, floor=floor_of(0.01e-9, 0.01e-9))
    check_result(res, edge)
    offsets = [p.offset for p in res.probes]
    # far, then far - 16, - 48, - 112, - 240, - 496 ps: the last fails (4 ps < 71.3 ps)
    assert offsets[:6] == pytest.approx([500 * PS, 484 * PS, 452 * PS, 388 * PS, 260 * PS, 4 * PS])
    bisect = res.steps - 6
    assert bisect == math.ceil(math.log2((260 - 4) / 0.1))


@pytest.mark.parametrize("edge_ps, related, constrained", [
    (-97.0, 1.5e-9, 0.01e-9),      # setup down to -97 ps
    (-518.0, 0.01e-9, 1.5e-9),     # hold down to -518 ps
    (-28.5, 0.01e-9, 0.01e-9),     # hold at the first grid point, floor -33.3 ps
])
def test_negative_edges_are_bracketed(edge_ps, related, constrained):
    edge = edge_ps * PS
    res = find_edge(edge_probe(edge), far=400 * PS, floor=floor_of(related, constrained))
    check_result(res, edge)


def test_edge_just_inside_and_just_past_the_floor():
    floor = floor_of(0.01e-9, 1.5e-9)                     # -2516.7 ps
    res = find_edge(edge_probe(floor + 0.05 * PS), far=400 * PS, floor=floor)
    check_result(res, floor + 0.05 * PS)
    assert res.fail_offset == floor                       # the last step was clamped to the floor
    with pytest.raises(MeasureError, match=r"no failing offset in the search range \[-2516.67 ps, 400 ps\]"):
        find_edge(edge_probe(floor - 0.05 * PS), far=400 * PS, floor=floor)
    with pytest.raises(MeasureError, match="floor passes too"):
        find_edge(edge_probe(floor), far=400 * PS, floor=floor)


def test_far_offset_that_fails_is_an_error():
    with pytest.raises(MeasureError, match="far offset 100 ps fails"):
        find_edge(edge_probe(150 * PS), far=100 * PS, floor=-100 * PS)


# --- the bisection count limit and the resolution ---------------------------------------------------

def test_bisection_count_40_passes_41_fails():
    assert bisection_count(RES * 2.0 ** 40, RES, 40) == 40
    assert bisection_count(RES * 2.0 ** 39 * 1.5, RES, 40) == 40
    with pytest.raises(MeasureError, match="more than 40 probes"):
        bisection_count(RES * 2.0 ** 40 * (1 + 2.0 ** -30), RES, 40)
    assert bisection_count(RES, RES, 40) == 0
    assert bisection_count(RES * 1.0001, RES, 40) == 1


def test_find_edge_with_a_bracket_of_40_and_of_41_probes():
    # far = 0 passes, far - first_step fails: the first bracket is first_step wide
    step40 = RES * 2.0 ** 40                    # about 0.11 s: 40 halvings reach 0.1 ps
    edge = -0.3 * step40
    res = find_edge(edge_probe(edge), far=0.0, floor=-2 * step40, first_step=step40)
    assert res.steps == 2 + 40
    # offsets near 0.03 s carry a rounding of a few 1e-18 s at each midpoint
    assert res.value - res.fail_offset <= RES + rounding(res)
    assert res.fail_offset < edge <= res.value
    with pytest.raises(MeasureError, match="more than 40 probes"):
        find_edge(edge_probe(edge), far=0.0, floor=-2 * step40, first_step=step40 * (1 + 2.0 ** -30))


def test_count_limit_at_a_realistic_bracket():
    # a 409.6 ps first bracket needs 12 probes to reach 0.1 ps
    step12 = RES * 2.0 ** 12
    edge = -123.4 * PS
    res = find_edge(edge_probe(edge), far=0.0, floor=-1000 * PS, first_step=step12, max_bisect=12)
    assert res.steps == 2 + 12
    check_result(res, edge)
    with pytest.raises(MeasureError, match="more than 12 probes"):
        find_edge(edge_probe(edge), far=0.0, floor=-1000 * PS, first_step=step12 * (1 + 1e-9),
                  max_bisect=12)


def test_resolution_final_bracket_and_answer():
    edge = 123.456789 * PS
    res = find_edge(edge_probe(edge), far=600 * PS, floor=-200 * PS)
    check_result(res, edge)
    assert res.value - res.fail_offset <= RES      # an edge off the bisection grid: no rounding at stake
    assert res.value - edge < RES
    coarse = find_edge(edge_probe(edge), far=600 * PS, floor=-200 * PS, resolution=1 * PS)
    check_result(coarse, edge, resolution=1 * PS)
    assert coarse.steps < res.steps


# --- warm start -----------------------------------------------------------------------------------

@pytest.mark.parametrize("edge_ps", [-518.0, -97.0, 64.8])
def test_warm_start_finds_the_cold_edge_with_fewer_probes(edge_ps):
    edge = edge_ps * PS
    floor = floor_of(0.01e-9, 1.5e-9)
    cold = find_edge(edge_probe(edge), far=400 * PS, floor=floor)
    warm = find_edge(edge_probe(edge), far=400 * PS, floor=floor, warm=edge + 3 * PS)
    check_result(cold, edge)
    check_result(warm, edge)
    assert abs(warm.value - cold.value) < RES
    assert warm.steps <= 10 < cold.steps
    assert [p.offset for p in warm.probes[:2]] == pytest.approx([edge + 11 * PS, edge - 5 * PS])


@pytest.mark.parametrize("distance_ps", [100.0, -100.0, 700.0, -2000.0])
def test_warm_start_from_a_neighbour_far_off_widens(distance_ps):
    edge = -97.0 * PS
    floor = floor_of(1.5e-9, 0.01e-9)
    res = find_edge(edge_probe(edge), far=400 * PS, floor=floor, warm=edge + distance_ps * PS)
    check_result(res, edge)


def test_warm_start_widening_stops_at_the_range_ends():
    floor = -300 * PS
    with pytest.raises(MeasureError, match="floor passes too"):
        find_edge(edge_probe(-301 * PS), far=100 * PS, floor=floor, warm=-250 * PS)
    with pytest.raises(MeasureError, match="far offset 100 ps fails"):
        find_edge(edge_probe(101 * PS), far=100 * PS, floor=floor, warm=50 * PS)


# --- garbled probes and arguments ---------------------------------------------------------------------

def test_probe_must_answer_true_or_false():
    with pytest.raises(MeasureError, match="not True or False"):
        find_edge(lambda x: 1, far=100 * PS, floor=-100 * PS)
    with pytest.raises(MeasureError, match="not True or False"):
        find_edge(lambda x: None, far=100 * PS, floor=-100 * PS)
    with pytest.raises(MeasureError, match="callable"):
        find_edge(None, far=100 * PS, floor=-100 * PS)


def test_a_probe_error_propagates():
    def probe(offset):
        raise MeasureError("output unsettled")
    with pytest.raises(MeasureError, match="unsettled"):
        find_edge(probe, far=100 * PS, floor=-100 * PS)


@pytest.mark.parametrize("kwargs, message", [
    ({"far": 100 * PS, "floor": 100 * PS}, "empty"),
    ({"far": -100 * PS, "floor": 100 * PS}, "empty"),
    ({"far": float("nan"), "floor": -100 * PS}, "far must be finite"),
    ({"far": 100 * PS, "floor": -100 * PS, "first_step": 0.0}, "first_step must be > 0"),
    ({"far": 100 * PS, "floor": -100 * PS, "resolution": -RES}, "resolution must be > 0"),
    ({"far": 100 * PS, "floor": -100 * PS, "max_bisect": 40.0}, "max_bisect must be an integer"),
    ({"far": 100 * PS, "floor": -100 * PS, "warm": float("inf")}, "warm must be finite"),
    ({"far": 100 * PS, "floor": -100 * PS, "warm_half": 0.0}, "warm_half must be > 0"),
])
def test_bad_arguments_fail(kwargs, message):
    with pytest.raises(MeasureError, match=message):
        find_edge(edge_probe(0.0), **kwargs)


# warm starts from neighbours (design review T2)

def test_warm_start_predicts_linearly_from_two_neighbours_in_either_order():
    centre, half = warm_start([(1.0, 10e-12), (0.0, 0.0)], 2.0)
    assert centre == pytest.approx(20e-12) and half == pytest.approx(10e-12)
    centre, half = warm_start([(1.0, 0.0), (0.0, 10e-12)], 2.0)
    assert centre == pytest.approx(-10e-12) and half == pytest.approx(10e-12)
    centre, half = warm_start([(1.0, 3e-12), (0.0, 0.0)], 2.0)
    assert centre == pytest.approx(6e-12) and half == pytest.approx(8e-12)
    assert warm_start([(0.5, 42e-12)], 1.5) == (42e-12, 8e-12)


@pytest.mark.parametrize("neighbours", [[], [(0, 1e-12), (1, 2e-12), (2, 3e-12)], [(1, 1e-12), (1, 2e-12)],
                                        [(0, math.nan)], [(0, "1ps")]])
def test_warm_start_refuses_bad_neighbours(neighbours):
    with pytest.raises(MeasureError):
        warm_start(neighbours, 2.0)


def test_warm_starts_solve_a_table_whose_neighbours_differ_by_60_ps():
    # a hold-fall-like row: 60 ps a grid step and bending, so the linear prediction misses too
    true = [-120e-12 + 60e-12 * k + 4e-12 * k * k for k in range(7)]
    solved, counts = [], []
    for k, edge in enumerate(true):
        def probe(off, edge=edge):
            return off >= edge
        if k == 0:
            res = find_edge(probe, far=1e-9, floor=-1e-9)
        else:
            near = [(k - 1, solved[k - 1])] + ([(k - 2, solved[k - 2])] if k >= 2 else [])
            centre, half = warm_start(near, k)
            res = find_edge(probe, far=1e-9, floor=-1e-9, warm=centre, warm_half=half)
        assert edge <= res.value <= edge + 0.1e-12 and res.fail_offset < edge
        solved.append(res.value)
        counts.append(res.steps)
    assert counts[0] > max(counts[2:])  # warm points with two neighbours cost less than the cold one
    assert max(counts[2:]) <= 14


@pytest.mark.parametrize("edge_ps, message", [(-1000.001, "floor passes"), (1000.001, "far offset")])
def test_warm_start_just_past_the_full_range_fails(edge_ps, message):
    with pytest.raises(MeasureError, match=message):
        find_edge(lambda off: off >= edge_ps * 1e-12, far=1e-9, floor=-1e-9, warm=900e-12 if edge_ps > 0 else -900e-12,
                  warm_half=8e-12)


def test_warm_start_just_inside_the_full_range_holds():
    for edge_ps in (-999.95, 999.95):
        res = find_edge(lambda off: off >= edge_ps * 1e-12, far=1e-9, floor=-1e-9, warm=0.0, warm_half=8e-12)
        assert res.value - 0.1e-12 <= edge_ps * 1e-12 <= res.value


# --- margins: false position instead of halving ---------------------------------------------------------

def pushout_probe(edge, tau=40 * PS, undefined_below=None):
    """(passed, margin) of a flop-like probe: clk-Q grows as tau * ln(1 / (offset - t0)) towards a
    metastable t0 below `edge`; the margin is the pushout limit less clk-Q, zero at `edge`. Below
    `undefined_below` Q does not move and the margin is None."""
    t0 = edge - 20 * PS

    def clk_q(x):
        return 200 * PS + tau * math.log(1.0 + 5 * PS / (x - t0))

    limit = clk_q(edge)

    def probe(x):
        if x <= t0 or (undefined_below is not None and x < undefined_below):
            return False, None
        m = limit - clk_q(x)
        return m >= 0.0, m
    return probe


@pytest.mark.parametrize("edge_ps", [-97.0, 35.4, 64.8])
@pytest.mark.parametrize("warm_ps", [None, 3.0, -6.0, 25.0])
def test_margins_give_the_same_bracket_in_fewer_probes(edge_ps, warm_ps):
    edge = edge_ps * PS
    floor = floor_of(0.01e-9, 0.5e-9)
    kw = {} if warm_ps is None else {"warm": edge + warm_ps * PS}
    halved = find_edge(lambda x: pushout_probe(edge)(x)[0], far=400 * PS, floor=floor, **kw)
    guided = find_edge(pushout_probe(edge), far=400 * PS, floor=floor, **kw)
    check_result(halved, edge)
    check_result(guided, edge)
    assert abs(guided.value - halved.value) <= RES
    assert guided.steps < halved.steps


def test_margins_without_a_value_below_the_edge_fall_back_to_halving():
    edge = 35.4 * PS
    probe = pushout_probe(edge, undefined_below=edge)  # every failing probe has no margin
    res = find_edge(probe, far=400 * PS, floor=-400 * PS, warm=edge, warm_half=8 * PS)
    check_result(res, edge)


def test_a_margin_that_contradicts_its_answer_fails():
    with pytest.raises(MeasureError, match="margin is >= 0 exactly when"):
        find_edge(lambda x: (True, -1e-12), far=100 * PS, floor=-100 * PS)
    with pytest.raises(MeasureError, match="margin is >= 0 exactly when"):
        find_edge(lambda x: (x >= 0, 1e-12), far=100 * PS, floor=-100 * PS)
    with pytest.raises(MeasureError, match="probe margin must be finite"):
        find_edge(lambda x: (True, float("nan")), far=100 * PS, floor=-100 * PS)
    with pytest.raises(MeasureError, match="not \\(passed, margin\\)"):
        find_edge(lambda x: (True, 1.0, 2.0), far=100 * PS, floor=-100 * PS)


def test_a_margin_that_never_closes_the_bracket_stops_at_the_count():
    edge = 10 * PS
    res = find_edge(pushout_probe(edge), far=400 * PS, floor=-400 * PS, max_bisect=40)
    check_result(res, edge)
    with pytest.raises(MeasureError, match="still wider than"):
        find_edge(pushout_probe(edge), far=400 * PS, floor=-400 * PS, max_bisect=2)


def test_warm_between_interpolates_from_either_side_and_bounds_the_half_width():
    centre, half = warm_between((0.0, 10e-12), (1.0, 50e-12), 0.25)
    assert centre == pytest.approx(20e-12) and half == pytest.approx(4e-12)
    centre, half = warm_between((0.0, 50e-12), (1.0, 10e-12), 0.25)
    assert centre == pytest.approx(40e-12) and half == pytest.approx(4e-12)
    centre, half = warm_between((0.0, 10e-12), (1.0, 11e-12), 0.5)
    assert centre == pytest.approx(10.5e-12) and half == pytest.approx(2e-12)
    with pytest.raises(MeasureError, match="strictly between"):
        warm_between((0.0, 10e-12), (1.0, 50e-12), 1.0)
    with pytest.raises(MeasureError, match="strictly between"):
        warm_between((1.0, 10e-12), (0.0, 50e-12), 0.5)
    with pytest.raises(MeasureError, match="finite"):
        warm_between((0.0, float("nan")), (1.0, 50e-12), 0.5)


# --- the bracket and its widening, recorded for the re-run sample -----------------------------------

def test_a_warm_bracket_that_holds_is_recorded_unwidened():
    edge = 30 * PS
    res = find_edge(edge_probe(edge), far=400 * PS, floor=-400 * PS, warm=edge + 1 * PS, warm_half=8 * PS)
    assert res.widened == 0
    assert res.bracket == pytest.approx((edge - 7 * PS, edge + 9 * PS))


@pytest.mark.parametrize("side, widened, bracket_ps", [
    ("above", 3, (62.0, 94.0)),   # warm 30 +- 8: 38 fails, then 46, 62 fail and 94 passes
    ("below", 3, (-34.0, -2.0)),  # warm 30 +- 8: 38 and 22 pass, then 14, -2 pass and -34 fails
])
def test_a_warm_bracket_that_widens_counts_its_extra_probes(side, widened, bracket_ps):
    edge = (80 if side == "above" else -20) * PS
    res = find_edge(edge_probe(edge), far=400 * PS, floor=-400 * PS, warm=30 * PS, warm_half=8 * PS)
    check_result(res, edge)
    assert res.widened == widened
    assert res.bracket == pytest.approx(tuple(b * PS for b in bracket_ps))


def test_a_cold_search_records_its_bracket_and_no_widening():
    edge = 64.8 * PS
    res = find_edge(edge_probe(edge), far=400 * PS, floor=-400 * PS)
    assert res.widened == 0
    fail, passed = res.bracket
    assert fail < edge <= passed and passed - fail > 10 * PS


# -- offsets beyond far ---------------------------------------------------------------------------------
@pytest.mark.parametrize("warm", [None, (300 * PS, 8 * PS)])
def test_an_edge_past_far_is_found_from_the_offsets_beyond(warm):
    probes = []

    def probe(offset):
        probes.append(offset)
        return offset >= 348.25 * PS

    kw = {} if warm is None else {"warm": warm[0], "warm_half": warm[1]}
    res = find_edge(probe, far=333 * PS, floor=-333 * PS, beyond=(833 * PS, 1333 * PS), **kw)
    check_result(res, 348.25 * PS)
    assert 1333 * PS not in probes and res.bracket[1] == 833 * PS


def test_offsets_beyond_are_left_alone_while_far_passes():
    probes = []

    def probe(offset):
        probes.append(offset)
        return offset >= 100 * PS

    find_edge(probe, far=333 * PS, floor=-333 * PS, beyond=(833 * PS,))
    assert 833 * PS not in probes


def test_no_pass_beyond_far_fails_and_beyond_must_increase():
    with pytest.raises(MeasureError, match=r"far offset 333 ps fails.*nor 2 beyond"):
        find_edge(edge_probe(2000 * PS), far=333 * PS, floor=-333 * PS, beyond=(833 * PS, 1333 * PS))
    with pytest.raises(MeasureError, match="beyond far must increase"):
        find_edge(edge_probe(0.0), far=333 * PS, floor=-333 * PS, beyond=(300 * PS,))
