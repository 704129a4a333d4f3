"""The CPU estimate of the unseen-point gate for the six central cells (design review T6)."""

import json
from pathlib import Path

import pytest

from lucidflop import cells
from lucidflop.checks import estimate
from lucidflop.cli import main

ROOT = Path(__file__).resolve().parents[2]
GATES = ROOT / "spec" / "gates.toml"


def test_the_six_central_cells_give_38_tables_and_116_state_solves_a_point():
    counts = {n: estimate.tables_of(cells.get(n)) for n in estimate.CENTRAL}
    assert {n[len("sky130_fd_sc_hd__"):]: (len(t), sum(x.states for x in t)) for n, t in counts.items()} == {
        "dfxtp_1": (4, 8), "dfrtp_4": (6, 12), "sdfxtp_1": (12, 64), "edfxtp_1": (8, 16),
        "dlxtp_1": (4, 8), "dlclkp_1": (4, 8)}
    rec = [t for t in counts["sky130_fd_sc_hd__dfrtp_4"] if t.timing_type.startswith(("recovery", "removal"))]
    assert [(t.pin, t.table, t.states) for t in rec] == [("RESET_B", "rise_constraint", 2)] * 2
    sce = [t for t in counts["sky130_fd_sc_hd__sdfxtp_1"] if t.pin == "SCE"]
    assert [t.states for t in sce] == [8] * 4  # each state after a load through D and through SCD


def _record(tmp_path, name, netlist, solves, cpu_s, probes=200, run=200, by_point=None):
    p = tmp_path / name
    figures = {"state_solves": solves, "cpu_s": cpu_s, "probes": probes, "transients_run": run}
    if by_point is not None:
        figures["by_point"] = {rule: {"state_solves": n, "cpu_s": s} for rule, (n, s) in by_point.items()}
    p.write_text(json.dumps({"inputs": {"netlist": netlist}, "figures": figures}))
    return p


def test_the_estimate_takes_the_measured_cpu_of_a_state_solve(tmp_path, capsys):
    # plain by rule point: 5, 8 and 10 CPU-s a solve; extracted from an older record, its mean 12.5
    by_point = {"first": (6, 30.0), "inside": (5, 40.0), "last": (5, 50.0)}
    recs = [estimate.read_record(_record(tmp_path, "a.json", "plain", 16, 120.0, by_point=by_point)),
            estimate.read_record(_record(tmp_path, "b.json", "extracted", 16, 200.0))]
    tables, found = estimate.estimate(recs, gates=GATES)
    assert estimate.points_per_table(GATES) == 3 and estimate.rule_points(GATES) == ["first", "inside", "last"]
    plain, extracted = found
    assert plain.by_point and plain.per_solve_s == pytest.approx({"first": 5.0, "inside": 8.0, "last": 10.0})
    # the first point on all 116 state solves; the build's two points again on one setup and one hold
    # table a cell: 28 state solves (2 + 2 a flop, 4 + 4 on sdfxtp_1, 2 + 2 on dlxtp_1 and dlclkp_1)
    assert plain.cpu_min == pytest.approx((116 * 5.0 + 28 * (8.0 + 10.0)) / 60.0)
    assert not extracted.by_point and extracted.cpu_min == pytest.approx((116 + 2 * 28) * 12.5 / 60.0)
    assert main(["estimate", str(tmp_path / "a.json"), str(tmp_path / "b.json")]) == 0
    out = capsys.readouterr().out
    assert "plain: CPU-s a state solve first 5.0, inside 8.0, last 10.0 (measured by rule point" in out
    assert "18.1 CPU-min at tt" in out and "35.8 CPU-min at tt" in out
    assert "both netlists: 53.9 CPU-min at tt" in out
    # the sample re-runs each gate group's first and last point on the extracted netlist only
    share = {s.netlist: s for s in estimate.step4_share(Path("tests/cases/sample.toml"), ROOT)}
    assert share["extracted"].sampled_points == 56 and share["extracted"].rest_points == 0
    assert share["plain"].sampled_points == 0 and share["plain"].rest_points == 56
    assert share["plain"].rest_transients == share["extracted"].sampled_transients > 56
    assert (f"  extracted: 56 points sampled ({share['extracted'].sampled_transients} transients); the other 0 "
            "such points would add 0 transients") in out


def test_one_netlist_alone_gives_no_total_of_both(tmp_path, capsys):
    assert main(["estimate", str(_record(tmp_path, "a.json", "plain", 16, 120.0))]) == 0
    assert "both netlists: no record of the extracted netlist, so no total" in capsys.readouterr().out


def test_a_run_taken_mostly_from_the_cache_is_refused(tmp_path):
    assert estimate.read_record(_record(tmp_path, "half.json", "plain", 16, 120.0, probes=200, run=100))
    with pytest.raises(estimate.EstimateError, match="from the cache"):
        estimate.read_record(_record(tmp_path, "cached.json", "plain", 16, 120.0, probes=200, run=99))


_FIGURES = {"state_solves": 6, "cpu_s": 10.0, "probes": 1, "transients_run": 1}


@pytest.mark.parametrize("text", ["{ not json", '{"figures": {}}', json.dumps(
    {"inputs": {"netlist": "plain"}, "figures": {**_FIGURES, "state_solves": 0}}), json.dumps(
    {"inputs": {"netlist": "plain"}, "figures": {**_FIGURES, "by_point": {"first": {"state_solves": 2}}}}), json.dumps(
    {"inputs": {"netlist": "plain"}, "figures": {**_FIGURES, "by_point": {"first": {"state_solves": 2,
                                                                                     "cpu_s": "4"}}}})])
def test_a_missing_or_garbled_record_fails(tmp_path, text):
    with pytest.raises(estimate.EstimateError):
        estimate.read_record(tmp_path / "none.json")
    p = tmp_path / "bad.json"
    p.write_text(text)
    with pytest.raises(estimate.EstimateError):
        estimate.read_record(p)
    assert main(["estimate", str(p)]) == 1
