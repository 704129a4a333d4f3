"""A committed constraint point of the plain dfxtp_1 solved again from its recorded starts, in ngspice
on an empty cache (design review T10)."""

from pathlib import Path

import pytest

from lucidflop import figures, rerun
from lucidflop.liberty.write import fmt

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ROOT / "lib" / "plain" / "lucidflop_plain_tt_025C_1v80.json"
PS, NS = 1e-12, 1e-9


def test_a_committed_point_solved_again_from_its_recorded_starts(tmp_path, monkeypatch):
    monkeypatch.setenv("LUCIDFLOP_CACHE", str(tmp_path / "cache"))
    sample = tmp_path / "sample.toml"
    sample.write_text('[[constraint]]\nnetlist = "plain"\ncell = "sky130_fd_sc_hd__dfxtp_1"\npin = "D"\n'
                      'related_pin = "CLK"\ntiming_type = "setup_rising"\ntable = "rise_constraint"\n'
                      'related_ns = 0.5\nconstrained_ns = 0.5\n')
    fig = figures.read(FIGURES)
    new, rows, chosen = rerun.rerun(fig, sample, ROOT, workers=1)
    assert [str(e) for e, _ in chosen] == [
        "sky130_fd_sc_hd__dfxtp_1 D setup_rising rise_constraint at (0.5 ns, 0.5 ns)"]
    rerun.check_rows(rows)

    def centre(f):
        return next(r for r in figures.of(f, "constraint") if r["timing_type"] == "setup_rising"
                    and r["table"] == "rise_constraint" and (r["related_ns"], r["constrained_ns"]) == (0.5, 0.5))

    old, fresh = centre(fig), centre(new)
    assert fresh is not old and old["all_states_searched"] and len(old["states"]) == 2
    for a, b in zip(old["states"], fresh["states"]):
        # to the last digit the Liberty writes, over the same probes
        assert (a["state"], fmt(a["value_ps"] * PS / NS, "")) == (b["state"], fmt(b["value_ps"] * PS / NS, ""))
        assert a["probes"] == b["probes"] and a["bracket_ps"] == b["bracket_ps"]
    assert fmt(fresh["value_ps"] * PS / NS, "") == fmt(old["value_ps"] * PS / NS, "")
