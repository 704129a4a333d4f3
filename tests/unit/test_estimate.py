"""The CPU estimate of the unseen-point gate for the six central cells (design review T6)."""

import json
from pathlib import Path

import pytest

from lucidflop import cells
from lucidflop.checks import estimate
from lucidflop.cli import main

GATES = Path(__file__).resolve().parents[2] / "spec" / "gates.toml"


def test_the_six_central_cells_give_38_tables_and_96_state_solves_a_point():
    counts = {n: estimate.tables_of(cells.get(n)) for n in estimate.CENTRAL}
    assert {n[len("sky130_fd_sc_hd__"):]: (len(t), sum(x.states for x in t)) for n, t in counts.items()} == {
        "dfxtp_1": (4, 8), "dfrtp_4": (6, 12), "sdfxtp_1": (12, 48), "edfxtp_1": (8, 16),
        "dlxtp_1": (4, 8), "dlclkp_1": (4, 4)}
    rec = [t for t in counts["sky130_fd_sc_hd__dfrtp_4"] if t.timing_type.startswith(("recovery", "removal"))]
    assert [(t.pin, t.table, t.states) for t in rec] == [("RESET_B", "rise_constraint", 2)] * 2


def _record(tmp_path, name, netlist, solves, cpu_s, probes=200, run=200):
    p = tmp_path / name
    p.write_text(json.dumps({"inputs": {"netlist": netlist}, "figures": {
        "state_solves": solves, "cpu_s": cpu_s, "probes": probes, "transients_run": run}}))
    return p


def test_the_estimate_takes_the_measured_cpu_of_a_state_solve(tmp_path, capsys):
    recs = [estimate.read_record(_record(tmp_path, "a.json", "plain", 16, 120.0)),
            estimate.read_record(_record(tmp_path, "b.json", "extracted", 16, 200.0))]
    tables, per_solve, cpu_min = estimate.estimate(recs, gates=GATES)
    assert per_solve == pytest.approx(10.0)  # 320 CPU-s over 32 solves
    assert estimate.points_per_table(GATES) == 2
    assert cpu_min == pytest.approx(2 * 96 * 10.0 / 60.0)
    assert main(["estimate", str(tmp_path / "a.json"), str(tmp_path / "b.json")]) == 0
    assert "32.0 CPU-min a netlist" in capsys.readouterr().out


def test_a_run_taken_mostly_from_the_cache_is_refused(tmp_path):
    assert estimate.read_record(_record(tmp_path, "half.json", "plain", 16, 120.0, probes=200, run=100))
    with pytest.raises(estimate.EstimateError, match="from the cache"):
        estimate.read_record(_record(tmp_path, "cached.json", "plain", 16, 120.0, probes=200, run=99))


@pytest.mark.parametrize("text", ["{ not json", '{"figures": {}}', json.dumps(
    {"inputs": {"netlist": "plain"}, "figures": {"state_solves": 0, "cpu_s": 10.0, "probes": 1,
                                                  "transients_run": 1}})])
def test_a_missing_or_garbled_record_fails(tmp_path, text):
    with pytest.raises(estimate.EstimateError):
        estimate.read_record(tmp_path / "none.json")
    p = tmp_path / "bad.json"
    p.write_text(text)
    with pytest.raises(estimate.EstimateError):
        estimate.read_record(p)
    assert main(["estimate", str(p)]) == 1
