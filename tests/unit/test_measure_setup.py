"""Rule A (the offset at the D-Q minimum) and D-Q = setup + clk-Q, on synthetic clk-Q curves."""

import math

import numpy as np
import pytest

from lucidflop.measure import MeasureError, RuleA, d_q, rule_a, rule_a_offsets

PS = 1e-12

# A smooth clk-Q(delta) = ref + A * exp(-(delta - d0) / k). D-Q = delta + clk-Q has its minimum where
# (A / k) * exp(-(delta - d0) / k) = 1, i.e. delta_min = d0 + k * ln(A / k), and there
# d2(D-Q)/d(delta)2 = 1 / k. k = 1 / (0.17 per ps) = 5.88 ps puts the curvature at 0.17 per ps (the
# value design review R10 quotes for dfxtp_1); A = 20 ps and d0 = 70 ps - k ln(A / k) put the minimum
# at 70 ps, where clk-Q = ref + k = 217.6 ps.
K = PS / 0.17
A = 20 * PS
REF = 211.7 * PS
DELTA_MIN = 70 * PS
D0 = DELTA_MIN - K * math.log(A / K)


def clk_q_of(delta):
    delta = np.asarray(delta, dtype=float)
    noise = 3e-15 * np.sin(delta / PS * 7.3 + 0.4)        # deterministic, a few fs
    return REF + A * np.exp(-(delta - D0) / K) + noise


def d_q_of(delta):
    return np.asarray(delta, dtype=float) + clk_q_of(delta)


def test_d_q_is_setup_plus_clk_q():
    # setup 71.3 ps, clk-Q 231.0 ps -> D-Q 302.3 ps
    assert d_q(71.3 * PS, 231.0 * PS) == pytest.approx(302.3 * PS, abs=1e-18)
    assert d_q(-97.0 * PS, 250.0 * PS) == pytest.approx(153.0 * PS, abs=1e-18)
    with pytest.raises(MeasureError, match="clk_q"):
        d_q(71.3 * PS, None)
    with pytest.raises(MeasureError, match="offset"):
        d_q(np.nan, 231.0 * PS)


def test_rule_a_on_an_exact_parabola_returns_setup_clk_q_and_d_q():
    # D-Q = 302.3 ps + 0.085 per ps * (delta - 71.3 ps)^2: vertex 71.3 ps, curvature 0.17 per ps
    x = np.array(rule_a_offsets(71.3 * PS))
    y = 302.3 * PS + 0.085 / PS * (x - 71.3 * PS) ** 2
    r = rule_a(x, y)
    assert isinstance(r, RuleA)
    assert r.setup == pytest.approx(71.3 * PS, abs=1e-18)
    assert r.d_q == pytest.approx(302.3 * PS, abs=1e-18)
    assert r.clk_q == r.d_q - r.setup
    assert r.clk_q == pytest.approx(231.0 * PS, abs=1e-18)
    assert r.curvature * PS == pytest.approx(0.17, rel=1e-9)
    assert r.n_points == 7
    # order of the points does not matter
    r2 = rule_a(x[::-1], y[::-1])
    assert r2.setup == pytest.approx(r.setup, abs=1e-21)


def test_rule_a_repeated_with_shifted_sample_points_agrees_within_0p3_ps():
    vertices = []
    for center_ps in (69.0, 71.0, 70.4):
        x = rule_a_offsets(center_ps * PS, half_span=3 * PS, n=7)
        r = rule_a(x, d_q_of(x))
        assert abs(r.setup - DELTA_MIN) < 0.3 * PS
        assert r.curvature * PS == pytest.approx(0.17, rel=0.25)
        assert r.clk_q == pytest.approx(clk_q_of(r.setup), abs=0.05 * PS)
        vertices.append(r.setup)
    assert max(vertices) - min(vertices) < 0.3 * PS


def test_rule_a_picks_the_least_d_q_in_both_orders():
    # two parabolas whose discrete minima sit on opposite sides of 0: the vertex follows each
    x = np.arange(-3, 4) * PS
    left = 100 * PS + 0.1 / PS * (x + 0.8 * PS) ** 2
    right = 100 * PS + 0.1 / PS * (x - 0.8 * PS) ** 2
    assert np.argmin(left) == 2 and np.argmin(right) == 4
    assert rule_a(x, left).setup == pytest.approx(-0.8 * PS, abs=1e-18)
    assert rule_a(x, right).setup == pytest.approx(0.8 * PS, abs=1e-18)


def test_discrete_minimum_at_either_end_has_no_minimum():
    x = np.arange(-3, 4) * PS
    with pytest.raises(MeasureError, match="D-Q has no minimum: .* at the largest sampled offset"):
        rule_a(x, 300 * PS - x)
    with pytest.raises(MeasureError, match="D-Q has no minimum: .* at the smallest sampled offset"):
        rule_a(x, 300 * PS + x)


def test_too_few_points_and_too_short_a_span():
    x5 = np.linspace(-2 * PS, 2 * PS, 5)           # 5 points spanning exactly +-2 ps
    parab = lambda x: 100 * PS + 0.1 / PS * (x - 0.3 * PS) ** 2
    assert rule_a(x5, parab(x5)).setup == pytest.approx(0.3 * PS, abs=1e-18)
    x4 = np.linspace(-2 * PS, 2 * PS, 4)
    with pytest.raises(MeasureError, match="D-Q has no minimum: 4 points, at least 5 needed"):
        rule_a(x4, parab(x4))
    x_short = np.linspace(-1.99 * PS, 1.99 * PS, 7)
    with pytest.raises(MeasureError, match="D-Q has no minimum: the points span 3.98 ps"):
        rule_a(x_short, parab(x_short))


def test_concave_fit_and_vertex_outside_the_window_have_no_minimum():
    x = np.arange(-3, 4) * PS
    concave = np.array([0, -3, 1, 2, 1, 0, -2.9]) * PS          # least D-Q inside, fit opens downwards
    with pytest.raises(MeasureError, match="opens downwards"):
        rule_a(x, concave)
    u = x / PS
    sloped = (-u + 0.01 * u ** 2) * PS                            # least D-Q at +2 ps, vertex at +6.4 ps
    sloped[6] = sloped[5] + 0.05 * PS
    with pytest.raises(MeasureError, match="vertex .* lies outside the sampled offsets"):
        rule_a(x, sloped)


@pytest.mark.parametrize("offsets, values, message", [
    ([], [], "empty"),
    (np.arange(7) * PS, np.array([5, 4, 3, np.nan, 3, 4, 5]) * PS, "non-finite"),
    (np.arange(7) * PS, np.arange(6) * PS, "differ in length"),
    (np.array([0, 1, 2, 2, 4, 5, 6]) * PS, np.array([5, 4, 3, 2, 3, 4, 5]) * PS, "same offset twice"),
])
def test_garbled_rule_a_input_fails(offsets, values, message):
    with pytest.raises(MeasureError, match=message):
        rule_a(offsets, values)


def test_rule_a_offsets_plan():
    plan = rule_a_offsets(70 * PS)
    assert len(plan) == 7
    assert plan[0] == pytest.approx(67 * PS) and plan[-1] == pytest.approx(73 * PS)
    assert np.diff(plan) == pytest.approx([1 * PS] * 6)
    assert rule_a_offsets(-97 * PS, half_span=2 * PS, n=5) == pytest.approx(
        [-99 * PS, -98 * PS, -97 * PS, -96 * PS, -95 * PS])
    with pytest.raises(MeasureError, match="n must be >= 3"):
        rule_a_offsets(70 * PS, n=2)
    with pytest.raises(MeasureError, match="half_span must be > 0"):
        rule_a_offsets(70 * PS, half_span=0.0)
