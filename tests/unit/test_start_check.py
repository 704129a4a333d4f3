"""The start check's judgement and its fixed pairs (no ngspice)."""

import pytest

from lucidflop import cells
from lucidflop.checks import start

PAIR = start.PAIRS[0]


def _row(snapshot_ps, history_ps):
    return start.Row(PAIR, snapshot_ps, history_ps, {}, {})


@pytest.mark.parametrize("snapshot_ps", [10.21, 9.79])
def test_a_diff_above_the_limit_fails(snapshot_ps):
    row = _row(snapshot_ps, 10.00)
    assert start.judge([row]) == [row]


@pytest.mark.parametrize("snapshot_ps", [10.19, 9.81])
def test_a_diff_below_the_limit_passes(snapshot_ps):
    assert start.judge([_row(snapshot_ps, 10.00)]) == []


def test_only_the_failing_rows_come_back():
    bad = _row(10.30, 10.00)
    assert start.judge([_row(10.10, 10.00), bad, _row(10.00, 10.05)]) == [bad]


def test_a_nan_value_fails():
    row = _row(float("nan"), 10.00)
    assert start.judge([row]) == [row]


def test_no_rows_raises():
    with pytest.raises(start.StartError, match="nothing to judge"):
        start.judge([])


def test_pairs_cover_both_netlists_and_the_corner_points():
    assert {p.netlist for p in start.PAIRS} == {"plain", "extracted"}
    for netlist in ("plain", "extracted"):
        points = {(p.related_ns, p.constrained_ns) for p in start.PAIRS if p.netlist == netlist}
        assert {(0.01, 0.01), (1.5, 1.5)} <= points


@pytest.mark.parametrize("pair", start.PAIRS, ids=str)
def test_each_pair_names_a_state_of_its_cell(pair):
    st = start._state(cells.get(pair.cell), pair)
    assert (st.name, st.kind, st.edge, st.pin) == (pair.state, pair.kind, pair.edge, pair.pin)
