"""Constraint states from next_state, and the Liberty function parser under them."""

from dataclasses import replace
from pathlib import Path

import pytest

from lucidflop import cells
from lucidflop.measure import MeasureError
from lucidflop.sweep.states import State, constraint_states, evaluate, make_state

CASES = Path(__file__).parents[1] / "cases" / "cells"


def _summary(states):
    return [(s.name, s.captured_high, s.q_moves, s.criterion) for s in states]


def test_dfxtp_d_has_one_state_per_starting_q():
    dff = cells.get("sky130_fd_sc_hd__dfxtp_1")
    assert _summary(constraint_states(dff, "D", "setup", "rise")) == [
        ("Q=0", True, True, "ff_pushout"), ("Q=1", True, False, "q_still"),
    ]
    assert _summary(constraint_states(dff, "D", "hold", "rise")) == [
        ("Q=0", False, False, "q_still"), ("Q=1", False, True, "ff_pushout"),
    ]
    assert _summary(constraint_states(dff, "D", "setup", "fall")) == [
        ("Q=0", False, False, "q_still"), ("Q=1", False, True, "ff_pushout"),
    ]
    assert _summary(constraint_states(dff, "D", "hold", "fall")) == [
        ("Q=0", True, True, "ff_pushout"), ("Q=1", True, False, "q_still"),
    ]
    first = constraint_states(dff, "D", "setup", "rise")[0]
    assert first == State("D", "setup", "rise", False, (), (), True)


def test_enable_states_skip_d_equal_to_q():
    expected = [("D=0 Q=1", False, True, "ff_pushout"), ("D=1 Q=0", True, True, "ff_pushout")]
    edff = cells.get("sky130_fd_sc_hd__edfxtp_1")
    made_up = cells.load(CASES / "enable_flop.toml")["test_enable_flop"]
    for cell in (edff, made_up):
        states = constraint_states(cell, "DE", "setup", "rise")
        assert _summary(states) == expected, cell.name
        assert [s.side for s in states] == [(("D", False),), (("D", True),)]


def test_scan_enable_states_cover_both_starting_q():
    sdff = cells.get("sky130_fd_sc_hd__sdfxtp_1")
    states = constraint_states(sdff, "SCE", "setup", "rise")
    assert [s.name for s in states] == ["D=0 SCD=1 Q=0", "D=0 SCD=1 Q=1", "D=1 SCD=0 Q=0", "D=1 SCD=0 Q=1"]
    assert [s.captured_high for s in states] == [True, True, False, False]


def test_reset_pin_is_held_inactive_and_refused_as_data():
    rff = cells.get("sky130_fd_sc_hd__dfrtp_4")
    dff = cells.get("sky130_fd_sc_hd__dfxtp_1")
    for kind in ("setup", "hold"):
        states = constraint_states(rff, "D", kind, "rise")
        assert [s.held for s in states] == [(("RESET_B", True),)] * 2
        assert _summary(states) == _summary(constraint_states(dff, "D", kind, "rise"))
    with pytest.raises(MeasureError, match="RESET_B .* asynchronous"):
        constraint_states(rff, "RESET_B", "setup", "rise")


def test_make_state_rejects_agreeing_captures_and_wrong_side():
    edff = cells.get("sky130_fd_sc_hd__edfxtp_1")
    assert make_state(edff, "DE", "setup", "rise", False, {"D": True}).name == "D=1 Q=0"
    with pytest.raises(MeasureError, match="D=1 Q=1 .* no bracket"):
        make_state(edff, "DE", "setup", "rise", True, {"D": True})
    with pytest.raises(MeasureError, match="side inputs"):
        make_state(edff, "DE", "setup", "rise", False, {})
    with pytest.raises(MeasureError, match="side inputs"):
        make_state(edff, "DE", "setup", "rise", False, {"D": True, "CLK": False})


def test_wrong_kind_edge_and_pin_fail():
    dff = cells.get("sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(MeasureError, match="kind 'early'"):
        constraint_states(dff, "D", "early", "rise")
    with pytest.raises(MeasureError, match="D of sky130_fd_sc_hd__dfxtp_1 is not its active-low clear"):
        constraint_states(dff, "D", "recovery", "rise")
    with pytest.raises(MeasureError, match="edge 'rising'"):
        constraint_states(dff, "D", "setup", "rising")
    with pytest.raises(MeasureError, match="no input Q"):
        constraint_states(dff, "Q", "setup", "rise")
    with pytest.raises(MeasureError, match="CLK is the clock"):
        constraint_states(dff, "CLK", "setup", "rise")
    with pytest.raises(MeasureError, match="no input SCD"):
        constraint_states(dff, "SCD", "setup", "rise")
    unused = replace(dff, pins={**dff.pins, "SCD": "scan_in"})
    with pytest.raises(MeasureError, match="SCD does not appear"):
        constraint_states(unused, "SCD", "setup", "rise")
    sdff = cells.get("sky130_fd_sc_hd__sdfxtp_1")
    assert constraint_states(sdff, "D", "setup", "rise")[0].name == "SCD=0 SCE=0 Q=0"


def test_precedence_and_operators():
    def table(expression):
        return [evaluate(expression, {"a": a, "b": b, "c": c})
                for a in (False, True) for b in (False, True) for c in (False, True)]

    assert table("a|b&c") == table("a|(b&c)") != table("(a|b)&c")
    assert table("!a^b") == table("(!a)^b")
    assert table("!a^b&c") == table("(!a)^(b&c)") != table("!(a^b)&c")
    assert table("!a&b") == table("(!a)&b") != table("!(a&b)")
    assert table("a' b") == table("(!a)&b") != table("!(a&b)")
    assert table("a^b|c") == table("(a^b)|c") != table("a^(b|c)")
    assert table("a&b^c") == table("(a&b)^c") != table("a&(b^c)")
    assert table("a*b+c'") == table("(a&b)|!c")
    assert evaluate("1 & !0", {}) and not evaluate("(0)", {})


def test_garbled_and_unknown_functions_fail():
    for garbled in ("", "a &", "(a | b", "a | b)", "a b c )", "a % b", "2", "a ! ", "|a"):
        with pytest.raises(MeasureError):
            evaluate(garbled, {"a": True, "b": True, "c": True})
    with pytest.raises(MeasureError, match="names z"):
        evaluate("a | z", {"a": True})


def test_recovery_and_removal_release_the_clear_against_the_clock():
    rff = cells.get("sky130_fd_sc_hd__dfrtp_4")
    recs = constraint_states(rff, "RESET_B", "recovery", "rise")
    rems = constraint_states(rff, "RESET_B", "removal", "rise")
    for sts in (recs, rems):
        assert [st.name for st in sts] == ["D=1 Q=0", "D=1 Q=0 clock idle"]
        assert [st.clock_idle for st in sts] == [False, True]
        for st in sts:
            assert (st.pin, st.edge, st.start_q_high, st.side, st.held) == ("RESET_B", "rise", False, (("D", True),), ())
    assert all(st.q_moves and st.criterion == "ff_pushout" for st in recs)
    assert all(not st.q_moves and st.criterion == "q_still" for st in rems)


def test_a_release_that_is_no_active_low_clear_fails():
    rff = cells.get("sky130_fd_sc_hd__dfrtp_4")
    with pytest.raises(MeasureError, match="released by a rise, not a fall"):
        constraint_states(rff, "RESET_B", "recovery", "fall")
    with pytest.raises(MeasureError, match="D of .* is not its active-low clear"):
        constraint_states(rff, "D", "removal", "rise")
    preset = replace(rff, ff={**rff.ff, "preset": "!SET_B"})
    with pytest.raises(MeasureError, match="against a preset are not built"):
        constraint_states(preset, "RESET_B", "recovery", "rise")
    high = replace(rff, ff={**rff.ff, "clear": "RESET_B"})
    with pytest.raises(MeasureError, match="not its active-low clear"):
        constraint_states(high, "RESET_B", "recovery", "rise")
