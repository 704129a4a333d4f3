"""`lucidflop lib --from-figures`: the committed Liberty again from the figures beside it, byte for byte
and with no simulation, each grid decided again by today's rules (design review T4 and T9)."""

import copy
import json
from pathlib import Path

import pytest

from lucidflop import build, figures
from lucidflop.cli import main
from lucidflop.liberty.parse import find_cell_text, floats, read_text
from lucidflop.sweep import table

ROOT = Path(__file__).resolve().parents[2]
LIBS = sorted((ROOT / "lib").glob("*/*.lib"))
CELL = "sky130_fd_sc_hd__dfxtp_1"


def _no_simulation(monkeypatch):
    def no_simulation(*a, **k):
        raise AssertionError("a simulation was started")
    monkeypatch.setattr(build, "run_jobs", no_simulation)
    monkeypatch.setattr(build, "measure_library", no_simulation)


def test_every_committed_library_has_its_figures():
    assert LIBS, "no Liberty under lib/"
    for lib in LIBS:
        assert lib.with_suffix(".json").is_file(), lib


@pytest.mark.parametrize("lib", LIBS, ids=[p.parent.name for p in LIBS])
def test_the_figures_write_the_committed_library_byte_for_byte(lib, tmp_path, monkeypatch):
    _no_simulation(monkeypatch)
    assert main(["lib", "--from-figures", str(lib.with_suffix(".json")), "--out", str(tmp_path)]) == 0
    assert (tmp_path / lib.name).read_bytes() == lib.read_bytes()
    assert (tmp_path / lib.with_suffix(".json").name).read_bytes() == lib.with_suffix(".json").read_bytes()


@pytest.mark.parametrize("lib", LIBS, ids=[p.parent.name for p in LIBS])
def test_figures_hold_one_record_a_line(lib):
    lines = lib.with_suffix(".json").read_text().splitlines()
    fig = figures.read(lib.with_suffix(".json"))
    assert len(lines) == len(fig["records"]) + 2  # the header line and the closing line
    for line, rec in zip(lines[1:-1], fig["records"]):
        assert json.loads(line.rstrip(",")) == rec


def test_figures_missing_garbled_or_of_another_format_fail(tmp_path, capsys):
    assert main(["lib", "--from-figures", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 2  # bad input
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    assert main(["lib", "--from-figures", str(bad), "--out", str(tmp_path)]) == 1
    fig = json.loads(LIBS[0].with_suffix(".json").read_text())
    for change in ({"format": 1}, {"records": []}, {"records": [{"record": "cell", "cell": CELL}]},
                   {"records": [{"record": "table_of_nokit"}]}):
        bad.write_text(json.dumps({**fig, **change}))
        assert main(["lib", "--from-figures", str(bad), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
    assert "figures" in capsys.readouterr().err


def _tables(path: Path) -> dict:
    """(pin, timing_type, table) -> index_1 of each timing table of the cell."""
    g = find_cell_text(read_text(path), CELL, str(path))
    out = {}
    for pin in g.subgroups("pin"):
        for t in pin.subgroups("timing"):
            for tab in t.groups:
                out[(pin.args[0], t.simple("timing_type"), tab.kind)] = floats(tab.complex("index_1"), "", "index_1")
    return out


def test_a_refinement_rule_changed_in_a_copy_changes_the_written_grid(tmp_path, monkeypatch):
    _no_simulation(monkeypatch)
    fig = figures.read(LIBS[0].with_suffix(".json"))
    monkeypatch.setattr(table, "LIMIT_PS", 1000.0)  # the 1 ps limit taken in ns
    path, _ = build.write_from_figures(fig, tmp_path)
    wrong, right = _tables(path), _tables(LIBS[0])
    constraint = [k for k in right if k[1] in ("setup_rising", "hold_rising")]
    assert constraint and all(len(wrong[k]) == 3 < len(right[k]) for k in constraint)
    assert path.read_bytes() != LIBS[0].read_bytes()


@pytest.mark.parametrize("kind, at", [("constraint", (0.255, 0.5)), ("delay", (0.0230506, 0.00131045))])
def test_a_measured_point_missing_from_the_figures_fails(tmp_path, kind, at):
    fig = copy.deepcopy(figures.read(LIBS[0].with_suffix(".json")))
    second = "constrained_ns" if kind == "constraint" else "load_pf"
    gone = [r for r in fig["records"] if r["record"] == kind and (r["related_ns"], r[second]) == at][0]
    fig["records"].remove(gone)
    message = "today's refinement rule asks for the point" if kind == "constraint" else "not the dense grid"
    with pytest.raises(build.BuildError, match=message):
        build.write_from_figures(fig, tmp_path)
    assert not list(tmp_path.iterdir())


def test_pulse_tables_take_a_clocks_pulses_capturing_either_d_and_a_clears_one():
    from dataclasses import replace

    from lucidflop import cells
    from lucidflop.build import BuildError, pulse_keys

    dfr = cells.get("sky130_fd_sc_hd__dfrtp_4")
    assert [(a.pin, t, k) for a, t, k in pulse_keys(dfr)] == [
        ("CLK", "rise_constraint", ("clk_high", "clk_high_q_fall")),
        ("CLK", "fall_constraint", ("clk_low", "clk_low_q_fall")),
        ("RESET_B", "fall_constraint", ("clear_low",))]
    odd = replace(dfr, arcs=dfr.arcs + (replace(dfr.arcs[-1], pin="D", related_pin="D"),))
    with pytest.raises(BuildError, match="no pulse kind measures min_pulse_width of D"):
        pulse_keys(odd)


def test_a_pulse_table_missing_a_point_fails():
    from lucidflop.build import BuildError, _pulse_points

    tab = {"cell": "c", "pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
           "table": "rise_constraint", "index_1_ns": [0.01, 0.5, 1.5]}
    # one straight line: the midpoints 0.255 and 1.0 ns pass and no point is added
    points = [{**{k: tab[k] for k in ("cell", "pin", "related_pin", "timing_type", "table")}, "record": "pulse",
               "related_ns": x, "value_ps": 100.0 + 50.0 * x, "kind": "clk_high", "ramp_limited": False,
               "kinds": {"clk_high": {"w_min_ps": 10.0}}} for x in (1.5, 0.255, 0.01, 1.0, 0.5)]
    refined, written = _pulse_points({"records": points}, tab)
    assert refined.index == [0.01, 0.5, 1.5] and [r["related_ns"] for r in written] == [0.01, 0.5, 1.5]
    assert [c.x for c in refined.checks] == [0.255, 1.0]
    with pytest.raises(BuildError, match="asks for the point 1.0 ns"):
        _pulse_points({"records": points[:3] + points[4:]}, tab)
    # a record without its floor
    garbled = [dict(r) for r in points]
    garbled[2]["kinds"] = {}
    with pytest.raises(BuildError, match="lacks its width, kind or floor"):
        _pulse_points({"records": garbled}, tab)


def _rough_pulse_figures(ramp_from_ns: float | None):
    """The committed figures with one pulse table's widths off any straight line at every scale, ramp-limited
    from ramp_from_ns on, and the widths its rounds asked for."""
    from lucidflop.sweep import pulse_grid

    fig = copy.deepcopy(figures.read(LIBS[0].with_suffix(".json")))
    tab = next(r for r in figures.of(fig, "pulse_table", CELL) if r["table"] == "rise_constraint")
    tid = figures.table_id(tab)
    kept = next(r for r in figures.of(fig, "pulse", CELL) if figures.table_id(r) == tid)
    widths = {}

    def rough(xs):
        for x in xs:
            v = 200.0 + 300.0 * (hash(x) % 997) / 997
            ramp = ramp_from_ns is not None and x >= ramp_from_ns
            widths[x] = pulse_grid.Width(v, v if ramp else 10.0, ramp)
        return {x: widths[x] for x in xs}

    refined = pulse_grid.refine(tab["index_1_ns"], rough)
    fig["records"] = [r for r in fig["records"] if not (r["record"] == "pulse" and figures.table_id(r) == tid)]
    fig["records"] += [{**kept, "related_ns": x, "value_ps": w.value_ps, "ramp_limited": w.ramp_limited,
                        "kinds": {kept["kind"]: {**kept["kinds"][kept["kind"]], "w_min_ps": w.floor_ps}}}
                       for x, w in widths.items()]
    return fig, refined


def test_a_pulse_table_that_still_misses_with_full_points_is_not_written(tmp_path, monkeypatch):
    _no_simulation(monkeypatch)
    fig, refined = _rough_pulse_figures(None)
    assert refined.misses and not refined.bends
    with pytest.raises(build.BuildError, match="leave it out in cells.toml"):
        build.write_from_figures(fig, tmp_path)
    assert not list(tmp_path.iterdir())


def test_a_pulse_table_whose_bend_spans_past_the_bound_with_full_points_is_not_written(tmp_path, monkeypatch):
    _no_simulation(monkeypatch)
    fig, refined = _rough_pulse_figures(1.0)
    assert refined.open_bends
    with pytest.raises(build.BuildError, match="meets the ramps' floor between .* leave it out in cells.toml"):
        build.write_from_figures(fig, tmp_path)
    assert not list(tmp_path.iterdir())


def test_a_table_left_out_of_a_netlist_is_measured_but_not_written_there():
    from lucidflop import cells

    why = cells.get("sky130_fd_sc_hd__dfrtp_4").left_out("plain", "RESET_B", "CLK", "recovery_rising")
    assert why and "unseen-point gate" in why
    for netlist, written in (("plain", False), ("extracted", True)):
        path = ROOT / f"lib/{netlist}/lucidflop_{netlist}_tt_025C_1v80"
        text = read_text(path.with_suffix(".lib"))
        g = find_cell_text(text, "sky130_fd_sc_hd__dfrtp_4", netlist)
        types = {t.simple("timing_type") for p in g.subgroups("pin") for t in p.subgroups("timing")}
        assert ("recovery_rising" in types) is written
        assert ("RESET_B recovery_rising rise_constraint: measured, left out of this library" in text) is not written
        fig = figures.read(path.with_suffix(".json"))
        assert any(r["timing_type"] == "recovery_rising" for r in figures.of(fig, "constraint_table"))


# the scan and enable arcs that missed the unseen-point gate, by netlist
LEFT_OUT = {("sky130_fd_sc_hd__sdfxtp_1", "SCE"): {"plain": {"hold_rising"}, "extracted": {"setup_rising"}},
            ("sky130_fd_sc_hd__edfxtp_1", "DE"): {"plain": {"setup_rising"}, "extracted": {"setup_rising", "hold_rising"}}}


def test_the_scan_and_enable_tables_that_missed_are_left_out_of_their_netlist_alone():
    from lucidflop import cells

    for (cell, pin), gone in LEFT_OUT.items():
        for netlist in ("plain", "extracted"):
            for timing_type in ("setup_rising", "hold_rising"):
                why = cells.get(cell).left_out(netlist, pin, "CLK", timing_type)
                assert (why is not None) == (timing_type in gone[netlist]), (cell, pin, netlist, timing_type)
                assert why is None or "unseen-point gate" in why
            text = read_text(ROOT / f"lib/{netlist}/lucidflop_{netlist}_tt_025C_1v80.lib")
            g = find_cell_text(text, cell, netlist)
            (p,) = [p for p in g.subgroups("pin") if p.args[0] == pin]
            types = {t.simple("timing_type") for t in p.subgroups("timing")}
            assert types == {"setup_rising", "hold_rising"} - gone[netlist], (cell, netlist)


def test_the_ladders_changes_of_a_delay_point_are_kept_in_its_record():
    from types import SimpleNamespace

    change = {"change": "edge_1fs", "stopped_ns": [5.94375]}
    ctx = SimpleNamespace(retries=[change])  # a change of an earlier point stays with that point

    def measured():
        ctx.retries.append(change)
        return {"cell_rise_s": 2e-10, "cell_fall_s": 2.1e-10, "rise_transition_s": 3e-11, "fall_transition_s": 2e-11}

    got = build.with_retries(ctx, measured)
    assert got["retries"] == [change]
    arc_id = {"cell": "sky130_fd_sc_hd__dfxtp_1", "pin": "Q", "related_pin": "CLK"}
    assert build.delay_record(arc_id, 0.01, 0.0005, got)["retries"] == [change]
    plain = build.with_retries(ctx, lambda: {"cell_rise_s": 2e-10})
    assert "retries" not in plain and "retries" not in build.delay_record(arc_id, 0.01, 0.0005, plain)


def test_a_build_solves_the_gates_inside_and_last_points_into_its_figures(tmp_path, monkeypatch):
    from lucidflop.checks import unseen

    fig = figures.read(LIBS[0].with_suffix(".json"))
    fig = {**fig, "records": [r for r in fig["records"] if r["record"] != "unseen"]}
    asked = []

    def solve(f, root=None, workers=None):
        asked.append(len(figures.of(f, "unseen")))  # none yet when the build asks
        return [r for r in figures.read(LIBS[0].with_suffix(".json"))["records"] if r["record"] == "unseen"]

    monkeypatch.setattr(build, "measure_library", lambda *a, **k: copy.deepcopy(fig))
    monkeypatch.setattr(unseen, "solve_build_points", solve)
    path, _, built = build.build_library("x", [], "tt_025C_1v80", tmp_path)
    assert asked == [0]
    tables = figures.of(built, "constraint_table")
    assert len(figures.of(built, "unseen")) == 2 * len(tables)
    assert figures.of(figures.read(path.with_suffix(".json")), "unseen") == figures.of(built, "unseen")
