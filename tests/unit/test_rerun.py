"""The CI sample: its file, the records it names, the rare-branch rules, and the comparison of re-run
figures with committed ones (a stand-in for the runs; no ngspice)."""

import copy
from pathlib import Path

import pytest

from lucidflop import cells, figures, rerun
from lucidflop.cli import main
from lucidflop.sweep import grid

ROOT = Path(__file__).resolve().parents[2]
SAMPLE = ROOT / "tests" / "cases" / "sample.toml"
LIBS = {p.parent.name: p for p in sorted((ROOT / "lib").glob("*/*.json"))}
PLAIN = LIBS["plain"]
CENTRE = (0.5, 0.5)


def _committed(netlist="plain"):
    return figures.read(LIBS[netlist])


def _write(tmp_path, text):
    p = tmp_path / "sample.toml"
    p.write_text(text)
    return p


def _constraint_entry(cell="sky130_fd_sc_hd__dfxtp_1", pin="D", timing_type="setup_rising",
                      table="rise_constraint", x=0.5, y=0.5, netlist="plain"):
    return (f'[[constraint]]\nnetlist = "{netlist}"\ncell = "{cell}"\npin = "{pin}"\nrelated_pin = "CLK"\n'
            f'timing_type = "{timing_type}"\ntable = "{table}"\nrelated_ns = {x}\nconstrained_ns = {y}\n')


# --- the sample file ------------------------------------------------------------------------------

@pytest.mark.parametrize("netlist", sorted(LIBS))
def test_the_sample_names_the_fixed_points_of_every_cell_of_the_library(netlist):
    fig = _committed(netlist)
    chosen = rerun.select(fig, rerun.read_sample(SAMPLE))
    listed = [(e, rec) for e, why, rec in chosen if why == "listed"]
    # every cell on the extracted netlist, dfxtp_1 on the plain one; of the scan and enable flops, the
    # delays of both netlists and one constraint table each (a point costs four and two states there)
    sampled = {"extracted": ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4"],
               "plain": ["sky130_fd_sc_hd__dfxtp_1"]}[netlist]
    one_table = {"sky130_fd_sc_hd__sdfxtp_1": "SCE", "sky130_fd_sc_hd__edfxtp_1": "DE" if netlist == "plain" else "D"}
    # the latch and the clock gate on both netlists: a setup rise and a hold fall table, the first pulse width,
    # D->Q at its first point alone
    level = {"sky130_fd_sc_hd__dlxtp_1": {("setup_falling", "rise_constraint"), ("hold_falling", "fall_constraint")},
             "sky130_fd_sc_hd__dlclkp_1": {("setup_rising", "rise_constraint"), ("hold_rising", "fall_constraint")}}
    # the path and mapping cells: each timing group's first and last point, on the extracted netlist
    gates = {n for n in figures.cells_of(fig) if cells.get(n).state_group == "combinational"}
    for arc in figures.of(fig, "delay_arc"):
        dx, dy = grid.dense_axis(arc["index_1_ns"]), grid.dense_axis(arc["index_2_pf"])
        if arc["cell"] in gates:
            group = (arc["cell"], arc["pin"], arc["related_pin"], arc["timing_sense"])
            got = {(rec["related_ns"], rec["load_pf"]) for e, rec in listed
                   if e.kind == "delay" and (e.cell, e.pin, e.related_pin, e.timing_sense) == group}
            assert got == ({(dx[0], dy[0]), (dx[-1], dy[-1])} if netlist == "extracted" else set()), group
            continue
        if arc["cell"] not in sampled + list(one_table) + list(level):
            continue
        got = {(rec["related_ns"], rec["load_pf"]) for e, rec in listed
               if e.kind == "delay" and (e.cell, e.related_pin) == (arc["cell"], arc["related_pin"])}
        if (arc["cell"], arc["related_pin"]) == ("sky130_fd_sc_hd__dlxtp_1", "D"):
            assert got == {(dx[0], dy[0])}
            continue
        assert got == {(dx[0], dy[0]), (dx[-1], dy[-1])}, (arc["cell"], arc["related_pin"])
    for tab in figures.of(fig, "constraint_table"):
        got = [rec for e, rec in listed if e.kind == "constraint" and figures.table_id(rec) == figures.table_id(tab)]
        picked = tab["cell"] in sampled or (one_table.get(tab["cell"]) == tab["pin"]
                                            and (tab["timing_type"], tab["table"]) == ("setup_rising", "rise_constraint"))
        picked = picked or (tab["timing_type"], tab["table"]) in level.get(tab["cell"], set())
        if not picked:
            assert got == [], figures.table_id(tab)
            continue
        assert [(r["related_ns"], r["constrained_ns"]) for r in got] == [CENTRE], figures.table_id(tab)
        assert got[0]["all_states_searched"]  # every state has its own value there
    for tab in figures.of(fig, "pulse_table"):
        if tab["cell"] not in sampled + list(level):
            continue
        got = [rec["related_ns"] for e, rec in listed if e.kind == "pulse" and figures.table_id(rec) == figures.table_id(tab)]
        first = 1 if tab["cell"] in level else 2
        assert got == tab["index_1_ns"][:first], figures.table_id(tab)  # the first point, and the centre of a flop


@pytest.mark.parametrize("netlist", sorted(LIBS))
def test_the_sample_adds_the_widest_widened_bracket_of_each_library(netlist):
    fig = _committed(netlist)
    widest = rerun.widest_widened_bracket(fig)
    assert widest is not None
    picked = [(e, why, rec) for e, why, rec in rerun.select(fig, rerun.read_sample(SAMPLE))
              if why.startswith("widest_widened_bracket")]
    assert len(picked) == 1 and picked[0][0].related_ns == widest["related_ns"]
    assert picked[0][2] is widest or picked[0][1].endswith("listed already")
    unsettled = [why for e, why, rec in rerun.select(fig, rerun.read_sample(SAMPLE))
                 if why.startswith("first_unsettled_probe")]
    assert len(unsettled) == 1  # picked, listed already, or named as meeting no record


def test_the_committed_figures_hold_each_searchs_start():
    for path in LIBS.values():
        fig = figures.read(path)
        for r in figures.of(fig, "constraint"):
            for s in r["states"]:
                assert "start" in s
                if "value_ps" in s:
                    assert "search_start_s" in s and "bracket_ps" in s and "widened" in s, (path.name, r, s)


@pytest.mark.parametrize("text, message", [
    ("[[constraint]\nnetlist = ", "sample"),
    ('[[point]]\nnetlist = "plain"\n', "holds"),
    ("", "at least one point"),
    (_constraint_entry().replace("constrained_ns = 0.5\n", ""), "exactly"),
    (_constraint_entry().replace("0.5\n", '"half"\n'), "not a number"),
    (_constraint_entry(netlist="nokit"), "neither of"),
    (_constraint_entry() + '[[rare]]\nnetlist = "nokit"\nrule = "widest_widened_bracket"\n', "neither of"),
    (_constraint_entry() + '[[rare]]\nnetlist = "plain"\nrule = "luckiest_point"\n', "rule one of"),
])
def test_a_garbled_sample_fails(tmp_path, text, message):
    with pytest.raises(rerun.RerunError, match=message):
        rerun.read_sample(_write(tmp_path, text))


def test_a_missing_sample_fails(tmp_path):
    with pytest.raises(rerun.RerunError, match="sample"):
        rerun.read_sample(tmp_path / "none.toml")
    assert main(["lib", "--from-figures", str(PLAIN), "--rerun", str(tmp_path / "none.toml"),
                 "--out", str(tmp_path / "out")]) == 2
    assert main(["lib", "--rerun", str(SAMPLE), "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("entry, message", [
    (_constraint_entry(cell="nokit_dff"), "no cell nokit_dff"),
    (_constraint_entry(pin="CLK", timing_type="hold_rising"), "no such table"),
    (_constraint_entry(x=0.3, y=0.5), "0 records of that point"),
    ('[[delay]]\nnetlist = "plain"\ncell = "sky130_fd_sc_hd__dfxtp_1"\npin = "Q"\nrelated_pin = "CLK"\n'
     'related_ns = 0.01\nload_pf = 0.0007\n', "0 records of that point"),
    ('[[delay]]\nnetlist = "plain"\ncell = "sky130_fd_sc_hd__dfxtp_1"\npin = "Q_N"\nrelated_pin = "CLK"\n'
     'related_ns = 0.01\nload_pf = 0.0005\n', "no CLK->Q_N delays"),
])
def test_a_sample_naming_what_the_figures_lack_fails_with_one_line(tmp_path, entry, message):
    with pytest.raises(rerun.RerunError, match=message) as err:
        rerun.select(_committed(), rerun.read_sample(_write(tmp_path, entry)))
    assert "\n" not in str(err.value)


def test_a_sample_with_no_point_on_the_figures_netlist_fails(tmp_path):
    with pytest.raises(rerun.RerunError, match="no point on the plain netlist"):
        rerun.select(_committed(), rerun.read_sample(_write(tmp_path, _constraint_entry(netlist="extracted"))))


# --- rare branches --------------------------------------------------------------------------------

def _record(x, y, widths=(), unsettled=0, table="rise_constraint"):
    states = [{"state": f"S{k}", "value_ps": 1.0, "widened": 1 if w else 0, "bracket_ps": [0.0, w or 2.0],
               "unsettled": unsettled} for k, w in enumerate(widths or (None,))]
    return {"record": "constraint", "cell": "c", "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
            "table": table, "related_ns": x, "constrained_ns": y, "value_ps": 1.0, "state": "S0",
            "all_states_searched": False, "states": states}


@pytest.mark.parametrize("order", [1, -1])
def test_the_widest_widened_bracket_is_picked_in_either_order(order):
    recs = [_record(0.1, 0.1, (12.0,)), _record(0.2, 0.1, (None, 48.0)), _record(0.3, 0.1, (None,))][::order]
    assert rerun.widest_widened_bracket({"records": recs})["related_ns"] == 0.2


def test_a_bracket_that_did_not_widen_is_never_picked_and_ties_take_the_first_point():
    recs = [_record(0.3, 0.1, (30.0,)), _record(0.1, 0.1, (30.0,)), _record(0.2, 0.1, (None,))]
    recs[2]["states"][0]["bracket_ps"] = [0.0, 500.0]  # wide, but it held from its warm start
    assert rerun.widest_widened_bracket({"records": recs})["related_ns"] == 0.1
    assert rerun.widest_widened_bracket({"records": [recs[2]]}) is None


@pytest.mark.parametrize("order", [1, -1])
def test_the_first_unsettled_probe_in_grid_order(order):
    recs = [_record(0.5, 0.5, unsettled=1), _record(0.1, 0.9, unsettled=2), _record(0.1, 0.2)][::order]
    assert (rerun.first_unsettled_probe({"records": recs})["related_ns"],
            rerun.first_unsettled_probe({"records": recs})["constrained_ns"]) == (0.1, 0.9)
    assert rerun.first_unsettled_probe({"records": [_record(0.1, 0.1)]}) is None


CHANGE = {"change": "edge_1fs", "stopped_ns": [5.94375]}


@pytest.mark.parametrize("order", [1, -1])
def test_the_first_record_that_met_the_ladder_in_grid_order(order):
    recs = [_record(0.5, 0.5), _record(0.1, 0.9), _record(0.2, 0.1), _record(0.1, 0.2)]
    recs[0]["states"][0]["retries"] = [CHANGE]
    recs[1]["states"][0]["retries"] = [CHANGE]
    recs = recs[::order]
    got = rerun.first_retried_step({"records": recs})
    assert (got["related_ns"], got["constrained_ns"]) == (0.1, 0.9)
    assert rerun.first_retried_step({"records": [_record(0.1, 0.1)]}) is None


@pytest.mark.parametrize("committed, fresh, ok", [
    ([CHANGE], [CHANGE], True),
    ([CHANGE], [], False),
    ([], [CHANGE], False),
    ([CHANGE], [{**CHANGE, "change": "tmax_half"}], False),
])
def test_a_re_run_must_meet_the_very_changes_its_record_names(committed, fresh, ok):
    a, b = _record(0.5, 0.5), _record(0.5, 0.5)
    if committed:
        a["states"][0]["retries"] = committed
    if fresh:
        b["states"][0]["retries"] = fresh
    rows = [r for r in rerun.compare_constraint("p", a, b) if r.unit == "changes"]
    assert len(rows) == 1 and rows[0].ok is ok
    assert rerun.compare_constraint("p", _record(0.5, 0.5), _record(0.5, 0.5))[-1].unit == "ps"
    if not ok:
        with pytest.raises(rerun.RerunError, match="S0 changes"):
            rerun.check_rows(rows)


# --- the comparison -------------------------------------------------------------------------------

def _stand_in(monkeypatch, committed):
    """run_jobs answering every job with the committed figures' own records."""
    refs = figures.of(committed, "reference")

    def run_jobs(fn, jobs, **kw):
        out = []
        for job in jobs:
            rec = next(r for r in figures.of(committed, job.committed["record"])
                       if all(r.get(k) == job.committed.get(k) for k in ("cell", "pin", "related_pin", "timing_type",
                                                                         "table", "related_ns", "constrained_ns",
                                                                         "load_pf")))
            res = {"point": copy.deepcopy(rec)}
            if job.entry.kind == "constraint":
                # a latch's references are its point's own, a flop's and a clock gate's its column's
                own = rec["cell"] == "sky130_fd_sc_hd__dlxtp_1"
                res["references"] = {r["state"]: {k: r[k] for k in (*figures.REFERENCE_KEYS, "offset_ps", "window_ps",
                                                                    "probes") if k in r}
                                     for r in refs if figures.table_id(r) == figures.table_id(rec)
                                     and r["related_ns"] == rec["related_ns"]
                                     and (not own or r["constrained_ns"] == rec["constrained_ns"])}
            out.append(res)
        return out

    monkeypatch.setattr(rerun, "run_jobs", run_jobs)
    monkeypatch.setattr(rerun, "_check_inputs", lambda fig, root: None)


def _rows_of(fig, chosen) -> int:
    """Four figures a delay point and four a data path where it has several; a reference and a value a
    state of a constraint point; a kind a pulse width; and a row of the ladder's changes for each record
    that names some."""
    tables = {figures.table_id(t): t for t in figures.of(fig, "constraint_table")}
    n = 0
    for e, why in chosen:
        if e is None or "listed already" in why:
            continue
        rec = rerun._find(fig, e)
        if e.kind == "delay":
            n += 4 + 4 * len(rec.get("side_states", {})) + bool(rec.get("retries"))
        elif e.kind == "constraint":
            refs = rerun._column_references(fig, rec, tables[figures.table_id(rec)])
            n += 2 * len(rec["states"]) + sum(bool(s.get("retries")) for s in rec["states"])
            n += sum(bool(r.get("retries")) for r in refs.values())
        else:
            n += len(rec["kinds"]) + bool(rec.get("retries"))
    return n


def _centre(fig, timing_type="setup_rising", table="rise_constraint"):
    return next(r for r in figures.of(fig, "constraint") if r["timing_type"] == timing_type
                and r["table"] == table and (r["related_ns"], r["constrained_ns"]) == CENTRE)


def _move(rec: dict, state: int, move_ps: float) -> dict:
    """One state's value moved, the record's largest value and its state kept true to its states."""
    s = rec["states"][state]
    s["value_ps"] += move_ps
    largest = max((st for st in rec["states"] if "value_ps" in st), key=lambda st: st["value_ps"])
    rec["value_ps"], rec["state"] = largest["value_ps"], largest["state"]
    return s


@pytest.mark.parametrize("move_ps, ok", [(0.2, False), (-0.2, False), (0.05, True), (-0.05, True)])
@pytest.mark.parametrize("state", [0, 1])
def test_a_state_moved_past_a_tenth_of_a_picosecond_fails_the_rerun(monkeypatch, move_ps, ok, state):
    committed = _committed()
    moved = copy.deepcopy(committed)
    s = _move(_centre(moved), state, move_ps)
    _stand_in(monkeypatch, committed)
    new, rows, chosen = rerun.rerun(moved, SAMPLE, ROOT)
    assert len(rows) == _rows_of(committed, chosen)
    if ok:
        rerun.check_rows(rows)
        assert _centre(new) == _centre(committed)  # the re-run's value is put in place
    else:
        with pytest.raises(rerun.RerunError, match=rf"setup_rising rise_constraint at \(0.5 ns, 0.5 ns\), "
                                                   rf"{s['state']} \(searched\)"):
            rerun.check_rows(rows)


def test_a_state_that_changed_kind_fails_the_rerun(monkeypatch):
    committed = _committed()
    moved = copy.deepcopy(committed)
    s = _centre(moved, "hold_rising", "fall_constraint")["states"][1]
    value = s.pop("value_ps")
    s["at_most_ps"] = value
    _stand_in(monkeypatch, committed)
    _, rows, _ = rerun.rerun(moved, SAMPLE, ROOT)
    with pytest.raises(rerun.RerunError, match="passed at then searched"):
        rerun.check_rows(rows)


def test_a_moved_reference_or_delay_fails_the_rerun(monkeypatch):
    committed = _committed()
    for kind, field, move in (("reference", "clk_q_ref_ps", 0.2), ("delay", "cell_fall_ns", 0.0002)):
        moved = copy.deepcopy(committed)
        # a sampled column's reference and the last delay point, of the cell sampled on both netlists
        mine = figures.of(moved, kind, "sky130_fd_sc_hd__dfxtp_1")
        rec = [r for r in mine if r["related_ns"] == 0.5][-1] if kind == "reference" else mine[-1]
        rec[field] += move
        _stand_in(monkeypatch, committed)
        _, rows, _ = rerun.rerun(moved, SAMPLE, ROOT)
        with pytest.raises(rerun.RerunError, match="off their committed values"):
            rerun.check_rows(rows)


def test_the_rerun_record_and_an_unchanged_liberty(monkeypatch, tmp_path):
    from lucidflop import build

    committed = _committed()
    _stand_in(monkeypatch, committed)
    new, rows, chosen = rerun.rerun(copy.deepcopy(committed), SAMPLE, ROOT)
    rerun.check_rows(rows)
    note = figures.of(new, "rerun")
    points = [e for e, why in chosen if e is not None and "listed already" not in why]
    assert len(note) == 1 and note[0]["points"] == len(points) and note[0]["worst_move_ps"] == 0.0
    assert "listed" in {why for _, why in chosen}
    assert [why for _, why in chosen if why.startswith("widest_widened_bracket")]
    path, _ = build.write_from_figures(new, tmp_path)
    assert path.read_bytes() == PLAIN.with_suffix(".lib").read_bytes()


def test_a_failed_rerun_exits_1_and_writes_nothing(monkeypatch, tmp_path, capsys):
    committed = _committed()
    moved = copy.deepcopy(committed)
    _move(_centre(moved), 0, 0.2)
    path = tmp_path / "moved.json"
    path.write_text(figures.text(moved))
    _stand_in(monkeypatch, committed)
    assert main(["lib", "--from-figures", str(path), "--rerun", str(SAMPLE), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
    assert "off their committed values" in capsys.readouterr().err


def test_from_figures_refuses_a_netlist_corner_or_cells_of_its_own(tmp_path):
    for extra in (["--netlist", "plain"], ["--corner", "tt_025C_1v80"], ["--cells", "sky130_fd_sc_hd__dfxtp_1"]):
        assert main(["lib", "--from-figures", str(PLAIN), "--out", str(tmp_path / "out"), *extra]) == 2
    assert not (tmp_path / "out").exists()


def test_a_kit_ngspice_or_netlist_other_than_the_measured_one_fails(monkeypatch, tmp_path):
    from lucidflop import kit

    fig = _committed()
    same = {"fingerprint": fig["inputs"]["kit_fingerprint"], "ngspice": fig["inputs"]["ngspice"]}
    monkeypatch.setattr(kit, "fingerprint", lambda section: same["fingerprint"])
    monkeypatch.setattr(rerun, "ngspice_version", lambda: same["ngspice"])
    measured = tmp_path / "measured.spice"
    measured.write_text("* the measured netlist\n")
    monkeypatch.setattr(kit, "netlist", lambda kind, cell, root: measured)
    monkeypatch.setattr(kit, "file_digest", lambda p: fig["inputs"]["netlists_sha256"][
        "sky130_fd_sc_hd__dfxtp_1"] if p.read_text() == "* the measured netlist\n" else "0" * 64)
    rerun._check_inputs(fig, ROOT)
    measured.write_text("* another netlist\n")
    with pytest.raises(rerun.RerunError, match="differs from the netlist"):
        rerun._check_inputs(fig, ROOT)
    measured.write_text("* the measured netlist\n")
    for key, other, message in (("fingerprint", "f" * 64, "kit's models differ"), ("ngspice", "ngspice-0", "ngspice is")):
        monkeypatch.setitem(same, key, other)
        with pytest.raises(rerun.RerunError, match=message):
            rerun._check_inputs({**fig, "inputs": {**fig["inputs"]}}, ROOT)
        monkeypatch.setitem(same, key, fig["inputs"]["kit_fingerprint" if key == "fingerprint" else "ngspice"])


def test_figures_from_another_probe_start_fail(monkeypatch):
    from lucidflop import build, kit

    fig = _committed()
    monkeypatch.setattr(kit, "fingerprint", lambda section: fig["inputs"]["kit_fingerprint"])
    monkeypatch.setattr(rerun, "ngspice_version", lambda: fig["inputs"]["ngspice"])
    monkeypatch.setattr(kit, "file_digest", lambda p: fig["inputs"]["netlists_sha256"]["sky130_fd_sc_hd__dfxtp_1"])
    assert fig["inputs"]["probe_start"] == build.probe_start()
    rerun._check_inputs(fig, ROOT)
    for other in ({"start": "history", "state_age_s": 2e-9}, {"start": "snapshot", "state_age_s": 4e-9}, None):
        inputs = {k: v for k, v in fig["inputs"].items() if k != "probe_start"}
        if other is not None:
            inputs["probe_start"] = other
        with pytest.raises(rerun.RerunError, match="probes started"):
            rerun._check_inputs({**fig, "inputs": inputs}, ROOT)


def test_a_moved_data_path_of_a_delay_point_fails_though_the_slowest_holds():
    committed = {"cell_rise_ns": 0.171, "related_ns": 0.01, "slowest": {"cell_rise": "a"},
                 "side_states": {"a": {"cell_rise_ns": 0.171}, "b": {"cell_rise_ns": 0.168}}}
    fresh = copy.deepcopy(committed)
    assert all(r.ok for r in rerun.compare_delay("p", committed, fresh))
    fresh["side_states"]["b"]["cell_rise_ns"] += 0.0002
    bad = [r for r in rerun.compare_delay("p", committed, fresh) if not r.ok]
    assert [r.what for r in bad] == ["cell_rise b"]
    del fresh["side_states"]["b"]
    assert [r.what for r in rerun.compare_delay("p", committed, fresh) if not r.ok] == ["cell_rise b"]
