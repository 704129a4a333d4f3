"""Senses and side states of the combinational cells from their functions, and their delay readout."""

import dataclasses

import numpy as np
import pytest

from lucidflop import build, cells
from lucidflop.measure import MeasureError, Thresholds
from lucidflop.measure.level import measure_arc
from lucidflop.sweep import comb
from lucidflop.sweep.flop import slowest_path
from lucidflop.sweep.level import follow_plan

TH = Thresholds(vdd=1.8)


def _cell(name: str) -> cells.Cell:
    return cells.get(f"sky130_fd_sc_hd__{name}")


def _senses(name, pin, related):
    return [(g.sense, g.names) for g in comb.groups(_cell(name), pin, related)]


def test_a_positive_a_negative_and_a_non_unate_pin():
    assert _senses("buf_1", "X", "A") == [("positive_unate", ["none"])]
    assert _senses("nand2_1", "Y", "A") == [("negative_unate", ["B=1"])]
    assert _senses("xor2_1", "X", "A") == [("positive_unate", ["B=0"]), ("negative_unate", ["B=1"])]
    assert _senses("mux2i_1", "Y", "S") == [("positive_unate", ["A0=1 A1=0"]), ("negative_unate", ["A0=0 A1=1"])]
    assert _senses("fa_2", "SUM", "CIN") == [("positive_unate", ["A=0 B=0", "A=1 B=1"]),
                                             ("negative_unate", ["A=0 B=1", "A=1 B=0"])]
    # a unate pin with several enabling side states
    assert [len(g.sides) for g in comb.groups(_cell("a221oi_1"), "Y", "C1")] == [9]
    assert _senses("fa_2", "COUT", "A") == [("positive_unate", ["B=0 CIN=1", "B=1 CIN=0"])]


def test_every_built_arc_agrees_with_its_function():
    for c in cells.load().values():
        if c.state_group == "combinational":
            groups = build.delay_groups(c, c.delay_arcs())
            assert {a.name for a, _ in groups} == {a.name for a in c.delay_arcs()}


def test_a_catalogue_sense_that_the_function_contradicts_fails():
    c = _cell("nand2_1")
    wrong = [dataclasses.replace(c.arcs[0], timing_sense="positive_unate")]
    with pytest.raises(build.BuildError, match="cells.toml says positive_unate, its function gives negative_unate"):
        build.delay_groups(c, wrong)


@pytest.mark.parametrize("function,match", [("A &", "ends early"), ("A ** B", "unexpected"),
                                            ("A & C", "names C, no input"), ("B", "A does not appear")])
def test_a_function_that_does_not_parse_or_fit_fails(function, match):
    c = dataclasses.replace(_cell("nand2_1"), functions={"Y": function})
    with pytest.raises(MeasureError, match=match) as info:
        comb.groups(c, "Y", "A")
    assert "\n" not in str(info.value)


def test_a_pin_that_never_moves_the_output_fails():
    c = dataclasses.replace(_cell("nand2_1"), functions={"Y": "A | !A | B"})
    with pytest.raises(MeasureError, match="never moves Y"):
        comb.groups(c, "Y", "A")


@pytest.mark.parametrize("order", [("B=0 CIN=1", "B=1 CIN=0"), ("B=1 CIN=0", "B=0 CIN=1")])
def test_the_slowest_side_state_sets_each_table_in_either_order(order):
    figures = {"B=0 CIN=1": {"cell_rise_s": 110e-12, "cell_fall_s": 200e-12},
               "B=1 CIN=0": {"cell_rise_s": 120e-12, "cell_fall_s": 190e-12}}
    out = slowest_path({name: figures[name] for name in order})
    assert out["cell_rise_s"] == 120e-12 and out["slowest"]["cell_rise"] == "B=1 CIN=0"
    assert out["cell_fall_s"] == 200e-12 and out["slowest"]["cell_fall"] == "B=0 CIN=1"


def _follower(plan, sense, delay_s=40e-12, ramp_s=30e-12):
    """The input's PWL and an output that crosses 50% delay_s after each input edge, moving with it
    (positive) or against it, on a straight ramp of ramp_s (0-100%)."""
    t = np.linspace(0.0, plan.tstop, 200001)
    vin = np.interp(t, [p[0] for p in plan.d], [p[1] for p in plan.d])
    hi = TH.vdd
    rise_at, fall_at = plan.t_rise + delay_s, plan.t_fall + delay_s
    up = np.clip((t - (rise_at - ramp_s / 2)) / ramp_s, 0, 1)
    down = np.clip((t - (fall_at - ramp_s / 2)) / ramp_s, 0, 1)
    follow = hi * (up - down)
    vout = follow if sense == "positive_unate" else hi - follow
    return {"time": t, "v(a)": vin, "v(y)": vout}


@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
def test_the_readout_times_each_output_edge_from_its_own_input_edge(sense):
    plan = follow_plan(10e-12, 0.5e-15, TH)
    w = _follower(plan, sense)
    got = measure_arc(w, plan, sense, TH, ("v(a)", "v(y)"))
    assert got["cell_rise_s"] == pytest.approx(40e-12, abs=1e-15)
    assert got["cell_fall_s"] == pytest.approx(40e-12, abs=1e-15)
    assert got["rise_transition_s"] == pytest.approx(18e-12, abs=1e-15)
    # the other sense does not fit the waveform
    other = "negative_unate" if sense == "positive_unate" else "positive_unate"
    with pytest.raises(MeasureError, match="starting rail"):
        measure_arc(w, plan, other, TH, ("v(a)", "v(y)"))


def test_a_missing_output_or_an_unknown_sense_fails():
    plan = follow_plan(10e-12, 0.5e-15, TH)
    w = _follower(plan, "positive_unate")
    with pytest.raises(MeasureError, match="no waveform v\\(x\\)"):
        measure_arc(w, plan, "positive_unate", TH, ("v(a)", "v(x)"))
    with pytest.raises(MeasureError, match="timing_sense must be one of"):
        measure_arc(w, plan, "non_unate", TH, ("v(a)", "v(y)"))
