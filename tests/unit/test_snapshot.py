"""Snapshot start of a constraint probe: setter deck text, snapshot checks, inner nodes and plans (no ngspice)."""

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lucidflop import cells, kit
from lucidflop.measure import MeasureError, Thresholds
from lucidflop.measure.readout import measure_snapshot
from lucidflop.sweep import flop, snapshot, states, waves

TH = Thresholds(vdd=1.8)
DFX = "sky130_fd_sc_hd__dfxtp_1"
DFF = cells.get(DFX)
CASES = Path(__file__).resolve().parents[1] / "cases" / "spice"
NODES = ["a_561_413#", "a_592_47#", "a_975_413#"]
GOOD = {"nodes": list(NODES), "volts": [1.79, 0.0, 0.9]}


def _points(numbers: str) -> list[tuple[float, float]]:
    x = [float(n) for n in numbers.split()]
    return list(zip(x[0::2], x[1::2]))


def _enable_of_lines(text: str) -> list[tuple[float, float]]:
    line = next(s for s in text.splitlines() if s.startswith(f"v{snapshot.ENABLE} "))
    return _points(re.search(r"pwl\(([^)]*)\)", line).group(1))


def _enable_of_commands(commands: list[str]) -> list[tuple[float, float]]:
    line = next(c for c in commands if c.startswith(f"alter @v{snapshot.ENABLE}[pwl]"))
    return _points(re.search(r"= \[([^\]]*)\]", line).group(1))


def _pinned_then_released(points):
    assert points[0] == (0.0, 1.0)
    assert (waves.PIN_UNTIL_S, 1.0) in points
    assert points[-1] == (waves.RELEASED_S, 0.0)
    assert all(v == 1.0 for t, v in points if t <= waves.PIN_UNTIL_S)


# setter deck text

def test_setter_enable_is_released_exactly_at_five_ps():
    assert waves.PIN_UNTIL_S == 2e-12 and waves.RELEASED_S == 5e-12
    _pinned_then_released(_enable_of_lines(snapshot.setter_lines(NODES)))


def test_snapshot_commands_pin_then_release_the_setters():
    _pinned_then_released(_enable_of_commands(snapshot.check(GOOD, NODES, 1.8).commands()))


def test_idle_commands_keep_the_enable_at_zero():
    points = _enable_of_commands(snapshot.idle_commands())
    assert points[0][0] == 0.0
    assert all(v == 0.0 for _, v in points)


def test_each_inner_node_gets_one_target_and_one_setter():
    lines = snapshot.setter_lines(NODES).splitlines()
    assert len(lines) == 1 + 2 * len(NODES)
    for i, n in enumerate(NODES):
        assert [s for s in lines if s.startswith(f"vlf_t{i} ")] == [f"vlf_t{i} lf_t{i} 0 pwl(0 0 1 0)"]
        # current from ground into the node, so it pulls the node toward its target
        assert [s for s in lines if s.startswith(f"blf_t{i} ")] == [
            f"blf_t{i} 0 xdut.{n} i = 1m * v(lf_en) * (v(lf_t{i}) - v(xdut.{n}))"]


def test_commands_carry_every_voltage():
    snap = snapshot.check(GOOD, NODES, 1.8)
    targets = snap.commands()[1:]
    assert len(targets) == len(NODES)
    for i, (line, v) in enumerate(zip(targets, GOOD["volts"])):
        assert line.startswith(f"alter @vlf_t{i}[pwl]")
        assert _points(re.search(r"= \[([^\]]*)\]", line).group(1)) == [(0.0, v), (1.0, v)]


def test_one_volt_apart_gives_other_commands():
    other = dict(GOOD, volts=[1.79, 0.0, 0.9 + 1e-6])
    assert snapshot.check(GOOD, NODES, 1.8).commands() != snapshot.check(other, NODES, 1.8).commands()


# snapshot check

def test_missing_node_is_named_on_one_line():
    short = {"nodes": NODES[:2], "volts": [1.79, 0.0]}
    with pytest.raises(snapshot.SnapshotError, match="a_975_413#") as err:
        snapshot.check(short, NODES, 1.8)
    assert "\n" not in str(err.value)


def test_extra_node_is_named_on_one_line():
    extra = {"nodes": NODES + ["a_1_1#"], "volts": [1.79, 0.0, 0.9, 0.0]}
    with pytest.raises(snapshot.SnapshotError, match="a_1_1#") as err:
        snapshot.check(extra, NODES, 1.8)
    assert "\n" not in str(err.value)


@pytest.mark.parametrize("value", [
    [NODES, [1.79, 0.0, 0.9]],
    {"nodes": NODES, "volts": [1.79, 0.0]},
    {"nodes": ["a_561_413#", "a_561_413#", "a_975_413#"], "volts": [1.79, 0.0, 0.9]},
    {"nodes": NODES, "volts": [1.79, "0.0", 0.9]},
    {"nodes": NODES, "volts": [1.79, float("nan"), 0.9]},
    {"nodes": NODES, "volts": [1.79, True, 0.9]},
    {"nodes": NODES, "volts": [1.79, 0.0, 18.0]},
    {"nodes": NODES, "volts": [1.79, 0.0, -9.0]},
], ids=["not_dict", "unequal", "repeated", "string", "nan", "bool", "above", "below"])
def test_garbled_snapshot_fails(value):
    with pytest.raises(snapshot.SnapshotError) as err:
        snapshot.check(value, NODES, 1.8)
    assert "\n" not in str(err.value)


def test_good_snapshot_comes_back_in_netlist_order():
    shuffled = {"nodes": [NODES[2], NODES[0], NODES[1]], "volts": [0.9, 1.79, 0]}
    snap = snapshot.check(shuffled, NODES, 1.8)
    assert snap.nodes == tuple(NODES)
    assert snap.volts == (1.79, 0.0, 0.9)


# inner nodes of a subcircuit

def test_inner_nodes_leave_out_ports_and_are_sorted():
    assert kit.subckt_inner_nodes(CASES / "inner_nodes.sp", "latch_cell") == ["clkb", "n1", "n2"]


def test_unknown_element_kind_raises():
    with pytest.raises(kit.KitError, match="Q1"):
        kit.subckt_inner_nodes(CASES / "inner_nodes.sp", "bipolar_cell")


def test_subckt_without_ends_raises():
    with pytest.raises(kit.KitError, match="no .ends"):
        kit.subckt_inner_nodes(CASES / "inner_nodes.sp", "open_cell")


def test_plain_dfxtp_has_eleven_inner_nodes():
    path = kit.plain_netlist()
    inner = kit.subckt_inner_nodes(path, DFX)
    assert len(inner) == 11
    assert {"a_561_413#", "a_592_47#", "a_975_413#", "a_1017_47#"} <= set(inner)
    assert not set(inner) & set(kit.subckt_ports(path, DFX))
    assert inner == sorted(inner)


# plans from a snapshot

def _snapshot_plan(kind, edge, offset, slew):
    return waves.constraint_plan(kind, offset, related_slew_s=slew, constrained_slew_s=slew, load_f=0.5e-15,
                                 th=TH, d_edge=edge, start_q_high=False, window_s=1e-9, tmax_s=2e-12,
                                 from_snapshot=True)


@pytest.mark.parametrize("slew", [0.01e-9, 1.5e-9])
@pytest.mark.parametrize("offset", [300e-12, 1e-12, -1e-12, -300e-12])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_snapshot_plan_edges_start_after_release(kind, edge, offset, slew):
    plan = _snapshot_plan(kind, edge, offset, slew)
    assert plan.clk[-2][0] >= waves.EDGES_FROM_S
    assert plan.d[-2][0] >= waves.EDGES_FROM_S
    assert plan.clk[0] == (0.0, 0.0)
    assert plan.d[0] == (0.0, 0.0 if edge == "rise" else TH.vdd)
    assert len(plan.clk) == 3 and len(plan.d) == 3


@pytest.mark.parametrize("start_q_high", [False, True])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_history_stops_where_a_history_probe_starts_its_snapshot_probe(edge, start_q_high):
    history = waves.history_plan(edge, start_q_high, 0.5e-15, TH, 2e-12)
    kw = dict(related_slew_s=10e-12, constrained_slew_s=10e-12, load_f=0.5e-15, th=TH, d_edge=edge,
              start_q_high=start_q_high, window_s=1e-9, tmax_s=2e-12)
    probe = waves.constraint_plan("setup", 0.0, **kw)
    snap = waves.constraint_plan("setup", 0.0, from_snapshot=True, **kw)
    assert probe.t_clk == pytest.approx(history.tstop + snap.t_clk, abs=waves.TIME_GRID_S)
    assert probe.clk[-2][0] >= history.tstop + waves.EDGES_FROM_S - waves.TIME_GRID_S


# snapshot readout

VECTORS = [f"v(xdut.{n})" for n in NODES]


def _history_waves(q_end, last=(1.78, 0.01, 0.9)):
    t = np.linspace(0.0, 2e-9, 101)
    w = {"time": t, "v(q)": np.full_like(t, 1.8)}
    w["v(q)"][-1] = q_end
    for name, v in zip(VECTORS, last):
        w[name] = np.linspace(0.9, v, t.size)
    return w


def test_measure_snapshot_reads_the_last_point():
    got = measure_snapshot(_history_waves(1.8), "v(q)", NODES, VECTORS, True, TH)
    assert got["nodes"] == NODES
    assert got["volts"] == pytest.approx([1.78, 0.01, 0.9], abs=1e-12)
    assert got["t_end_s"] == pytest.approx(2e-9)
    assert snapshot.check(got, NODES, TH.vdd).volts == pytest.approx((1.78, 0.01, 0.9), abs=1e-12)


def test_measure_snapshot_refuses_q_off_its_rail():
    with pytest.raises(MeasureError, match="history did not set the state"):
        measure_snapshot(_history_waves(1.8 - 0.02 * 1.8), "v(q)", NODES, VECTORS, True, TH)
    with pytest.raises(MeasureError):
        measure_snapshot(_history_waves(1.8), "v(q)", NODES, VECTORS, False, TH)


def test_measure_snapshot_refuses_nan():
    with pytest.raises(MeasureError, match="a_592_47#"):
        measure_snapshot(_history_waves(1.8, (1.78, float("nan"), 0.9)), "v(q)", NODES, VECTORS, True, TH)


# probe start

def test_unknown_probe_start_raises():
    st = states.make_state(DFF, "D", "setup", "rise", False, {})
    with pytest.raises(MeasureError, match="nokit-start"):
        flop.ProbeSpec(st, 10e-12, 10e-12, 0.5e-15, start="nokit-start")


def test_snapshot_start_without_snapshot_raises():
    st = states.make_state(DFF, "D", "setup", "rise", False, {})
    spec = flop.ProbeSpec(st, 10e-12, 10e-12, 0.5e-15, window_s=1e-9)
    with pytest.raises(MeasureError, match="without the state's snapshot"):
        flop.probe_step(SimpleNamespace(cell=DFF, th=TH), spec, 50e-12)


def test_a_comment_between_an_element_line_and_its_continuation_is_skipped():
    assert kit.subckt_inner_nodes(CASES / "inner_nodes.sp", "commented_cell") == ["n3"]
