"""`lucidflop lib` prints its points and CPU before it starts; `setup` and `hold` estimate their bar."""

import json
import re
from pathlib import Path

import pytest

from lucidflop import build, cost, figures
from lucidflop.cli import main

ROOT = Path(__file__).resolve().parents[2]
COMMITTED = ROOT / "lib/extracted/lucidflop_extracted_tt_025C_1v80.json"
DFX = "sky130_fd_sc_hd__dfxtp_1"
DFR = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
SETUP_RISE = ("D", "CLK", "setup_rising", "rise_constraint")


@pytest.fixture(scope="module")
def one_cell() -> dict:
    """dfxtp_1's records of the committed extracted figures, alone."""
    fig = figures.read(COMMITTED)
    return {**fig, "records": [r for r in fig["records"] if r.get("cell") == DFX]}


def _write(root: Path, fig: dict) -> Path:
    path = cost.figures_path("extracted", CORNER, root)
    path.parent.mkdir(parents=True)
    path.write_text(figures.text(fig))
    return path


def _probe_count(fig: dict) -> int:
    n = 0
    for r in fig["records"]:
        if r["record"] == "delay":
            n += len(r.get("side_states", {})) or 1
        elif r["record"] == "capacitance":
            n += len(r["per_side_state"])
        elif r["record"] == "constraint":
            n += sum(st["probes"] for st in r["states"])
        elif r["record"] in ("reference", "pulse"):
            n += r["probes"]
    return n


def test_lib_prints_an_estimate_within_10_percent_of_the_figures_probes(tmp_path, monkeypatch, capsys, one_cell):
    _write(tmp_path, one_cell)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build, "build_library", lambda *a, **k: (Path("x.lib"), [], {"run_id": "lib-stand-in"}))
    assert main(["lib", "--netlist", "extracted", "--cells", DFX, "--workers", "2"]) == 0
    out = capsys.readouterr().out
    total = next(line for line in out.splitlines() if line.startswith("total:"))
    cpu_min = float(re.search(r"about (\d+) CPU-min", total).group(1))
    probes = _probe_count(one_cell)
    expected = probes * cost.CPU_S_PER_TRANSIENT["extracted"].cpu_s / 60
    assert abs(cpu_min - expected) <= 0.1 * expected
    points = len(figures.of(one_cell, "constraint", DFX))
    assert f"{probes} transients" in total and f"{points} constraint points" in total
    assert out.index("total:") < out.index("wrote x.lib")


def test_a_cell_the_figures_lack_is_named(tmp_path, one_cell):
    _write(tmp_path, one_cell)
    est = cost.estimate("extracted", CORNER, [DFX, DFR], tmp_path)
    lines = cost.lines(est, CORNER, 2)
    assert any(re.fullmatch(rf"\s+{DFR}\s+no estimate \(never built\)", line) for line in lines)
    assert lines[-1].startswith("total: 169 delay points") and lines[-1].endswith(f"no estimate for {DFR} (never built)")


def test_no_figures_for_the_netlist_gives_no_estimate(tmp_path):
    lines = cost.lines(cost.estimate("plain", CORNER, [DFX], tmp_path), CORNER, 2)
    assert "no figures at" in lines[0] and f"{DFX:28} no estimate (never built)" in lines[2]
    assert lines[-1] == "total: no estimate, no cell of this command was ever built on the plain netlist"


def test_a_state_without_its_probe_count_fails(one_cell):
    fig = json.loads(json.dumps(one_cell))
    point = next(r for r in fig["records"] if r["record"] == "constraint")
    del point["states"][0]["probes"]
    with pytest.raises(figures.FiguresError, match="probes is None, no count of transients"):
        cost.cell_cost(fig, DFX)


def _first_point(fig: dict) -> int:
    """Histories, references and cold searches of setup rise at the first grid point, from the records."""
    tid = (DFX, *SETUP_RISE)
    at = [r for r in fig["records"] if r["record"] in ("constraint", "reference") and figures.table_id(r) == tid
          and r["related_ns"] == 0.01 and r["constrained_ns"] == 0.01]
    searches = [st["probes"] for r in at if r["record"] == "constraint" for st in r["states"]]
    references = [r["probes"] for r in at if r["record"] == "reference"]
    assert len(searches) == len(references) == 2
    return 2 + sum(references) + sum(searches)


def test_a_point_counts_its_histories_references_searches_and_rule_a(one_cell):
    first = _first_point(one_cell)
    assert cost.point_transients(one_cell, DFX, SETUP_RISE, 0.01, 0.01, ["Q=0", "Q=1"]) == first
    assert cost.point_transients(one_cell, DFX, SETUP_RISE, 0.01, 0.01, ["Q=0", "Q=1"], 1) == first + cost.RULE_A_TRANSIENTS

    # off the figures' points: the table's mean cold search; no figures: the longest cold search
    cold = [st["probes"] for r in figures.of(one_cell, "constraint", DFX) if figures.table_id(r)[1:] == SETUP_RISE
            for st in r["states"] if st["start"] == "cold"]
    mean = round(sum(cold) / len(cold))
    assert cost.point_transients(one_cell, DFX, SETUP_RISE, 0.05, 0.05, ["Q=0", "Q=1"]) == 2 * (1 + 2 + mean)
    assert cost.point_transients(None, DFX, SETUP_RISE, 0.01, 0.01, ["Q=0", "Q=1"]) == 2 * (1 + 2 + 24)


def test_the_setup_bar_shows_its_total_and_the_model_loads_of_the_first_two_steps(one_cell):
    from lucidflop import cli

    a = cli.parser().parse_args(["setup", DFX, "--arc", "CLK:D", "--edge", "rise"])
    pt = cli._constraint_point(a, "setup")
    bar = pt.progress(rule_a=True)
    try:
        # Q=0 and Q=1 at the first grid point of the committed extracted figures, rule A for Q=0
        first = _first_point(one_cell) + cost.RULE_A_TRANSIENTS
        assert bar.total == first
        assert "loading models" in str(bar)
        pt.ctx.on_step()
        assert "loading models" in str(bar)
        pt.ctx.on_step()
        assert "loading models" not in str(bar) and bar.n == 2
        for _ in range(bar.total + 3):
            pt.ctx.on_step()
        assert bar.n == bar.total == first + 5
    finally:
        bar.close()
