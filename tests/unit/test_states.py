"""Constraint states from next_state, and the Liberty function parser under them."""

import itertools
from dataclasses import replace
from pathlib import Path

import pytest

from lucidflop import cells
from lucidflop.measure import MeasureError
from lucidflop.sweep import table
from lucidflop.sweep.flop import ConstraintResult, Reference, worst_of
from lucidflop.sweep.states import (
    State, _names, constraint_states, data_paths, evaluate, level_states, make_state, path_name,
    selecting_pins,
)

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
    assert [s.name for s in states] == [f"{n} via {p}" for n in ("D=0 SCD=1 Q=0", "D=0 SCD=1 Q=1", "D=1 SCD=0 Q=0",
                                                                 "D=1 SCD=0 Q=1") for p in ("D", "SCD")]
    assert [s.captured_high for s in states] == [True] * 4 + [False] * 4
    # SCE falling: the path of SCE's old level first
    assert [s.via for s in constraint_states(sdff, "SCE", "hold", "fall")] == ["SCD", "D"] * 4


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


# -- side states of the scan and enable flops ----------------------------------------------------------
SCAN_ENABLE = {"sky130_fd_sc_hd__sdfxtp_1": ("D", "SCD", "SCE"), "sky130_fd_sc_hd__edfxtp_1": ("D", "DE")}


def _oracle(cell, pin, kind, edge):
    """Every (side levels, Q) whose two captures differ, from next_state alone."""
    ff = cell.ff
    names = sorted(_names(ff["next_state"]) - {pin, ff["iq"]})
    old, new = (False, True) if edge == "rise" else (True, False)
    out = []
    for levels in itertools.product((False, True), repeat=len(names)):
        side = dict(zip(names, levels))
        for q in (False, True):
            at = [evaluate(ff["next_state"], {**side, ff["iq"]: q, pin: v}) for v in (old, new)]
            if at[0] != at[1]:
                out.append((tuple(sorted(side.items())), q, at[1] if kind == "setup" else at[0]))
    return out


@pytest.mark.parametrize("name", sorted(SCAN_ENABLE))
def test_every_arc_of_the_scan_and_enable_flops_has_the_states_of_its_function(name):
    cell = cells.get(name)
    for pin in SCAN_ENABLE[name]:
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                got = [(s.side, s.start_q_high, s.captured_high) for s in constraint_states(cell, pin, kind, edge)]
                assert list(dict.fromkeys(got)) == _oracle(cell, pin, kind, edge), (pin, kind, edge)
                paths = 2 if pin in selecting_pins(cell) else 1
                assert len(got) == paths * len(_oracle(cell, pin, kind, edge)), (pin, kind, edge)


def test_the_named_side_states_of_the_scan_and_enable_flops():
    sdff, edff = cells.get("sky130_fd_sc_hd__sdfxtp_1"), cells.get("sky130_fd_sc_hd__edfxtp_1")
    assert {s.name for s in constraint_states(sdff, "D", "setup", "rise")} == {
        "SCD=0 SCE=0 Q=0", "SCD=0 SCE=0 Q=1", "SCD=1 SCE=0 Q=0", "SCD=1 SCE=0 Q=1"}
    assert {s.name for s in constraint_states(sdff, "SCD", "hold", "fall")} == {
        "D=0 SCE=1 Q=0", "D=0 SCE=1 Q=1", "D=1 SCE=1 Q=0", "D=1 SCE=1 Q=1"}
    assert {s.name for s in constraint_states(edff, "D", "setup", "fall")} == {"DE=1 Q=0", "DE=1 Q=1"}
    assert {s.name for s in constraint_states(edff, "DE", "hold", "fall")} == {"D=0 Q=1", "D=1 Q=0"}
    # an edge that does not matter there: SCE high hides D, DE low keeps Q, D equal to Q
    for cell, pin, side, q in ((sdff, "D", {"SCD": True, "SCE": True}, False), (edff, "D", {"DE": False}, False),
                               (edff, "DE", {"D": False}, False), (sdff, "SCE", {"D": True, "SCD": True}, True)):
        with pytest.raises(MeasureError, match="no bracket"):
            make_state(cell, pin, "setup", "rise", q, side)


def test_first_capture_loads_the_starting_q_from_either_old_q():
    for name, pins in SCAN_ENABLE.items():
        cell = cells.get(name)
        ff = cell.ff
        for pin in pins:
            for kind, edge in itertools.product(("setup", "hold"), ("rise", "fall")):
                for st in constraint_states(cell, pin, kind, edge):
                    level = st.start_q_high if st.first_pin_high is None else st.first_pin_high
                    first = {**dict(st.side), **dict(st.first_side), pin: level}
                    for iq in (False, True):
                        assert evaluate(ff["next_state"], {**first, ff["iq"]: iq}) == st.start_q_high, st


def test_first_capture_moves_the_fewest_pins():
    sdff, edff = cells.get("sky130_fd_sc_hd__sdfxtp_1"), cells.get("sky130_fd_sc_hd__edfxtp_1")
    by = {s.name: s for s in constraint_states(edff, "DE", "setup", "rise")}
    assert (by["D=1 Q=0"].first_pin_high, by["D=1 Q=0"].first_side) == (True, (("D", False),))
    assert (by["D=0 Q=1"].first_pin_high, by["D=0 Q=1"].first_side) == (True, (("D", True),))
    by = {s.name: s for s in constraint_states(sdff, "SCE", "setup", "rise")}
    assert (by["D=1 SCD=0 Q=0 via SCD"].first_pin_high, by["D=1 SCD=0 Q=0 via SCD"].first_side) == (True, ())
    assert (by["D=1 SCD=0 Q=1 via D"].first_pin_high, by["D=1 SCD=0 Q=1 via D"].first_side) == (False, ())
    assert (by["D=0 SCD=1 Q=0 via D"].first_pin_high, by["D=0 SCD=1 Q=0 via D"].first_side) == (None, ())
    # the other path of each: SCE at its other level, the path's pin moved to Q's level
    assert (by["D=0 SCD=1 Q=0 via SCD"].first_pin_high, by["D=0 SCD=1 Q=0 via SCD"].first_side) == \
        (True, (("SCD", False),))
    assert (by["D=1 SCD=0 Q=1 via SCD"].first_pin_high, by["D=1 SCD=0 Q=1 via SCD"].first_side) == \
        (True, (("SCD", True),))
    assert (by["D=1 SCD=0 Q=0 via D"].first_pin_high, by["D=1 SCD=0 Q=0 via D"].first_side) == \
        (False, (("D", False),))
    assert all(s.first_pin_high is None and s.first_side == ()
               for s in constraint_states(cells.get("sky130_fd_sc_hd__dfxtp_1"), "D", "setup", "rise"))


def test_only_a_pin_that_picks_the_data_path_gets_two_loading_paths():
    names = ("dfxtp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1")
    assert {n: selecting_pins(cells.get(f"sky130_fd_sc_hd__{n}")) for n in names} == {
        "dfxtp_1": set(), "dfrtp_4": set(), "sdfxtp_1": {"SCE"}, "edfxtp_1": set()}
    sdff = cells.get("sky130_fd_sc_hd__sdfxtp_1")
    assert all(s.via is None for s in constraint_states(sdff, "D", "setup", "rise"))
    st = make_state(sdff, "SCE", "setup", "rise", False, {"D": False, "SCD": True}, via="SCD")
    assert st.name == "D=0 SCD=1 Q=0 via SCD"
    with pytest.raises(MeasureError, match="name one"):
        make_state(sdff, "SCE", "setup", "rise", False, {"D": False, "SCD": True})
    with pytest.raises(MeasureError, match="name one"):
        make_state(sdff, "SCE", "setup", "rise", False, {"D": False, "SCD": True}, via="DE")


def test_a_q_that_no_first_capture_can_load_fails():
    sticky = cells.load(CASES / "sticky_flop.toml")["test_sticky_flop"]
    with pytest.raises(MeasureError, match="no first capture sets Q=0"):
        constraint_states(sticky, "D", "setup", "rise")


def test_data_paths_of_each_flop():
    names = {n: [path_name(*p) for p in data_paths(cells.get(n))] for n in (
        "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_1",
        "sky130_fd_sc_hd__edfxtp_1")}
    assert names == {
        "sky130_fd_sc_hd__dfxtp_1": ["D"], "sky130_fd_sc_hd__dfrtp_4": ["D"],
        "sky130_fd_sc_hd__sdfxtp_1": ["D SCD=0 SCE=0", "D SCD=1 SCE=0", "SCD D=0 SCE=1", "SCD D=1 SCE=1"],
        "sky130_fd_sc_hd__edfxtp_1": ["D DE=1"]}
    sticky = cells.load(CASES / "sticky_flop.toml")["test_sticky_flop"]
    with pytest.raises(MeasureError, match="no side levels pass a data pin straight to Q"):
        data_paths(sticky)


# held-level states of the latch and the clock gate
LATCH, GATE = "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_1"


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_d_has_one_state_per_held_level(kind, edge):
    latch = cells.get(LATCH)
    old, new = edge == "fall", edge == "rise"
    states = level_states(latch, "D", kind, edge)
    assert states == constraint_states(latch, "D", kind, edge)
    assert [s.held_high for s in states] == [False, True]
    assert [s.name for s in states] == [f"Q={int(old)} held=0", f"Q={int(old)} held=1"]
    for s in states:
        assert (s.group, s.start_q_high, s.captured_high) == ("latch", old, new if kind == "setup" else old)
        assert s.criterion == ("latch_dq" if kind == "setup" else "q_still")


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_gate_enable_pulses_where_a_one_is_captured(kind, edge):
    gate = cells.get(GATE)
    old, new = edge == "fall", edge == "rise"
    captured = new if kind == "setup" else old
    states = level_states(gate, "GATE", kind, edge)
    assert states == constraint_states(gate, "GATE", kind, edge)
    assert [s.name for s in states] == [f"M0={int(old)} held=0", f"M0={int(old)} held=1"]
    for s in states:
        assert (s.group, s.start_q_high, s.captured_high) == ("statetable", old, captured)
        assert s.criterion == ("gclk_pulse" if captured else "gclk_low")
    assert level_states(gate, "GATE", "setup", "rise")[1].name == "M0=0 held=1"


def test_a_wrong_level_pin_or_statetable_fails():
    latch, gate = cells.get(LATCH), cells.get(GATE)
    with pytest.raises(MeasureError, match="GATE is not the data_in of the latch"):
        level_states(latch, "GATE", "setup", "fall")
    with pytest.raises(MeasureError, match="CLK is not the enable of the clock gate"):
        level_states(gate, "CLK", "setup", "rise")
    open_high = replace(gate, statetable={**gate.statetable, "table": "H L : - : L, H H : - : H, L - : - : N"})
    swapped = replace(gate, statetable={**gate.statetable, "inputs": "GATE CLK"})
    for cell in (open_high, swapped):
        with pytest.raises(MeasureError, match="not a latch open while the clock is low"):
            level_states(cell, "GATE", "setup", "rise")


def _result(state, value_s):
    return ConstraintResult(state, state.criterion, value_s, Reference(100e-12, 150e-12, float("inf")), None, 6, 1,
                            fail_offset_s=value_s - 1e-12, bracket_s=(value_s - 1e-12, value_s))


def test_worst_of_writes_the_larger_held_level():
    held_0, held_1 = level_states(cells.get(LATCH), "D", "setup", "fall")
    for small, large in ((_result(held_0, 34.1e-12), _result(held_1, 39.3e-12)),
                         (_result(held_1, 34.1e-12), _result(held_0, 39.3e-12))):
        assert worst_of([small, large]) is large and worst_of([large, small]) is large


@pytest.mark.parametrize("values", [(34.1e-12, 39.3e-12), (39.3e-12, 34.1e-12)])
def test_a_table_point_keeps_the_larger_held_level(monkeypatch, values):
    latch = cells.get(LATCH)
    by_held = dict(zip((False, True), values))

    class Sweep:
        @staticmethod
        def search(ctx, session, cache, spec, warm=None, ref=None):
            return _result(spec.state, by_held[spec.state.held_high])

    monkeypatch.setattr(table, "sweeps", lambda ctx: Sweep)
    ctx = type("Ctx", (), {"cell": latch, "retries": []})()
    refs = {s.name: None for s in level_states(latch, "D", "setup", "fall")}
    point = table.solve_point(ctx, None, None, table.TableKey("D", "setup", "fall"), 10e-12, 10e-12, 0.5e-15, refs,
                              {}, full=True)
    assert point["value_ps"] == pytest.approx(39.3)
    assert point["state"] == f"Q=1 held={values.index(39.3e-12)}"
