"""The tmax halving choice of the benchmark, on made-up figures (no ngspice)."""

import pytest

from lucidflop import bench
from lucidflop.errors import LucidflopError

JOB = bench.TmaxJob("setup", "rise", 10e-12, 10e-12, 0.5e-15)


def _run(monkeypatch, tmp_path, figures):
    calls = []

    def fake(job, ctx, session, cache, tmax):
        calls.append(tmax)
        got = figures[round(tmax * 1e12, 3)]
        if isinstance(got, Exception):
            raise got
        return got

    monkeypatch.setattr(bench, "_figures_at", fake)
    return bench._halving(JOB, tmp_path), calls


def _ladder(values):
    return {t: {"setup_Q=0": v, "clk_q_ref_Q=0": 150.0} for t, v in values.items()}


def test_the_largest_tmax_that_agrees_with_its_half_is_chosen(monkeypatch, tmp_path):
    r, calls = _run(monkeypatch, tmp_path, _ladder({8: 40.5, 4: 40.2, 2: 40.05, 1: 40.0, 0.5: 40.0}))
    assert r["chosen_ps"] == 2
    assert calls == [8e-12, 4e-12, 2e-12, 1e-12]  # stops once a pair agrees


@pytest.mark.parametrize("move, chosen", [(0.0999, 8), (0.1001, 4)])
def test_a_move_just_under_and_just_past_a_tenth_of_a_picosecond(monkeypatch, tmp_path, move, chosen):
    r, _ = _run(monkeypatch, tmp_path, _ladder({8: 40.0 + move, 4: 40.0, 2: 40.0, 1: 40.0, 0.5: 40.0}))
    assert r["chosen_ps"] == chosen


def test_any_figure_that_moves_counts_in_either_direction(monkeypatch, tmp_path):
    figures = {8: {"a": 1.0, "b": 2.0}, 4: {"a": 1.0, "b": 2.5}, 2: {"a": 1.5, "b": 2.5}, 1: {"a": 1.55, "b": 2.5},
               0.5: {"a": 1.55, "b": 2.5}}
    r, _ = _run(monkeypatch, tmp_path, figures)
    assert r["chosen_ps"] == 2


def test_a_failed_run_is_never_chosen_nor_compared(monkeypatch, tmp_path):
    figures = _ladder({8: 40.0, 2: 40.0, 1: 40.0, 0.5: 40.0})
    figures[4] = LucidflopError("no clk_q_ref")
    r, _ = _run(monkeypatch, tmp_path, figures)
    assert r["chosen_ps"] == 2
    assert "no clk_q_ref" in r["ladder"][1][1]["error"]


def test_no_agreeing_pair_chooses_nothing(monkeypatch, tmp_path):
    r, _ = _run(monkeypatch, tmp_path, _ladder({8: 48.0, 4: 44.0, 2: 42.0, 1: 41.0, 0.5: 40.5}))
    assert r["chosen_ps"] is None
