"""One constraint point of a table over a stand-in probe (no ngspice): every state, the records of each
search's start, and a point solved again from its recorded starts."""

from types import SimpleNamespace

import pytest

from lucidflop import cells
from lucidflop.measure import Thresholds
from lucidflop.sweep import flop, table

PS = 1e-12
TH = Thresholds(vdd=1.8)
DFF = cells.get("sky130_fd_sc_hd__dfxtp_1")
KEY = table.TableKey("D", "setup", "rise")
REFS = {"Q=0": flop.Reference(150 * PS, 40 * PS, 400 * PS), "Q=1": flop.Reference(140 * PS, 40 * PS, -400 * PS)}


def _stand_in(edges_ps):
    """flop.probe answering from each state's own pass/fail edge; keeps every call."""
    calls = []

    def probe(ctx, session, cache, spec, offset_s):
        calls.append((spec.state.name, offset_s))
        if offset_s >= edges_ps[spec.state.name] * PS:
            if spec.state.q_moves:
                return {"outcome": "captured", "clk_q_s": 150 * PS, "d_q_s": 150 * PS + offset_s, "q_end_v": 1.8}
            return {"outcome": "captured", "still": 1, "q_end_v": 1.8}
        if spec.state.q_moves:
            return {"outcome": "not_captured", "q_end_v": 0.0}
        return {"outcome": "not_captured", "clk_q_s": 160 * PS, "d_q_s": 0.0, "q_end_v": 0.0, "still": 0}

    return probe, calls


def _solve(monkeypatch, edges_ps, warm, full):
    probe, calls = _stand_in(edges_ps)
    monkeypatch.setattr(flop, "probe", probe)
    ctx = SimpleNamespace(cell=DFF, th=TH, retries=[])
    rec = table.solve_point(ctx, None, None, KEY, 10e-12, 10e-12, 0.5e-15, REFS, warm, full=full)
    return rec, calls


def _state(rec, name):
    return next(s for s in rec["states"] if s["state"] == name)


@pytest.mark.parametrize("edges_ps, larger", [({"Q=0": 40.0, "Q=1": 25.0}, "Q=0"),
                                              ({"Q=0": 25.0, "Q=1": 40.0}, "Q=1")])
def test_full_searches_every_state_and_writes_the_larger_in_either_order(monkeypatch, edges_ps, larger):
    rec, _ = _solve(monkeypatch, edges_ps, {}, full=True)
    assert rec["all_states_searched"] is True and rec["state"] == larger
    for name, edge in edges_ps.items():
        s = _state(rec, name)
        assert s["value_ps"] - 0.1 <= edge <= s["value_ps"] + 1e-9
        assert s["search_start_s"] is None and "warm_s" not in s  # cold: no neighbour
    assert rec["value_ps"] == max(_state(rec, n)["value_ps"] for n in edges_ps)


def test_without_full_a_state_that_passes_at_the_larger_value_is_probed_once(monkeypatch):
    rec, calls = _solve(monkeypatch, {"Q=0": 40.0, "Q=1": 25.0}, {}, full=False)
    still = _state(rec, "Q=1")
    assert "value_ps" not in still and still["at_most_ps"] == rec["value_ps"] and still["probes"] == 1
    assert [c for c in calls if c[0] == "Q=1"] == [("Q=1", rec["value_ps"] * PS)]


def test_a_warm_start_and_its_widening_are_recorded(monkeypatch):
    warm = {"Q=0": (0.0, 8 * PS), "Q=1": (25 * PS, 8 * PS)}
    rec, _ = _solve(monkeypatch, {"Q=0": 40.0, "Q=1": 25.0}, warm, full=True)
    moves = _state(rec, "Q=0")
    assert moves["warm_s"] == [0.0, 8 * PS] and moves["search_start_s"] == [0.0, 8 * PS]
    assert moves["widened"] == 3  # 8 fails, then 16 and 32 fail and 64 passes
    assert moves["bracket_ps"] == pytest.approx([32.0, 64.0])
    assert _state(rec, "Q=1")["widened"] == 0 and moves["unsettled"] == 0


def test_a_point_solved_again_from_its_recorded_starts_repeats_the_same_probes(monkeypatch):
    edges = {"Q=0": 40.0, "Q=1": 45.0}
    warm = {"Q=0": (43 * PS, 8 * PS), "Q=1": (20 * PS, 8 * PS)}
    first, calls = _solve(monkeypatch, edges, warm, full=False)
    assert _state(first, "Q=1")["start"] == "above the larger value"
    again_warm = {s["state"]: tuple(s["warm_s"]) for s in first["states"] if "warm_s" in s}
    second, calls_again = _solve(monkeypatch, edges, again_warm, full=first["all_states_searched"])
    assert calls_again == calls
    assert second == first


def test_the_ladders_changes_land_in_the_record_of_the_state_whose_steps_needed_them(monkeypatch):
    probe, _ = _stand_in({"Q=0": 40.0, "Q=1": 45.0})
    change = {"change": "tmax_half", "stopped_ns": [3.54475]}

    def trapped(ctx, session, cache, spec, offset_s):
        if spec.state.name == "Q=1" and offset_s > 44 * PS:
            ctx.retries.append(change)  # as Context.run does after a change ran through
        return probe(ctx, session, cache, spec, offset_s)

    monkeypatch.setattr(flop, "probe", trapped)
    ctx = SimpleNamespace(cell=DFF, th=TH, retries=[])
    rec = table.solve_point(ctx, None, None, KEY, 10e-12, 10e-12, 0.5e-15, REFS, {}, full=True)
    assert "retries" not in _state(rec, "Q=0")
    assert _state(rec, "Q=1")["retries"] and all(c == change for c in _state(rec, "Q=1")["retries"])


# -- the SCE states of sdfxtp_1, each after a load through D and through SCD ----------------------------
SDF = cells.get("sky130_fd_sc_hd__sdfxtp_1")
SCE_STATES = tuple(f"{n} via {p}" for n in ("D=0 SCD=1 Q=0", "D=0 SCD=1 Q=1", "D=1 SCD=0 Q=0", "D=1 SCD=0 Q=1")
                   for p in ("D", "SCD"))


@pytest.mark.parametrize("full", [False, True])
@pytest.mark.parametrize("largest", SCE_STATES)
def test_the_largest_of_the_eight_sce_states_is_written_wherever_it_stands(monkeypatch, largest, full):
    edges = {name: 30.0 + 5.0 * k for k, name in enumerate(SCE_STATES)}
    edges[largest] = 90.0
    probe, _ = _stand_in(edges)
    monkeypatch.setattr(flop, "probe", probe)
    ctx = SimpleNamespace(cell=SDF, th=TH, retries=[])
    refs = {n: flop.Reference(150 * PS, 40 * PS, (400 if n.startswith(("D=0 SCD=1 Q=0", "D=1 SCD=0 Q=1")) else -400)
                              * PS) for n in SCE_STATES}
    rec = table.solve_point(ctx, None, None, table.TableKey("SCE", "setup", "rise"), 10e-12, 10e-12, 0.5e-15,
                            refs, {}, full=full)
    assert rec["state"] == largest and 90.0 <= rec["value_ps"] <= 90.1
    assert sorted(s["state"] for s in rec["states"]) == list(SCE_STATES)
