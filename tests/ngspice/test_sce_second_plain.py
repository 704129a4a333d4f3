"""sdfxtp_1 SCE setup rise at the first grid point against a hand-written deck of 0.1 ps steps."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from lucidflop import figures, kit

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ROOT / "lib/plain/lucidflop_plain_tt_025C_1v80.json"
DECK = ROOT / "tests/cases/spice/sce_setup.sp"
SDF = "sky130_fd_sc_hd__sdfxtp_1"
PORTS = ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]  # the deck's instance line
VDD = 1.8
POINT_NS = 0.01  # both slews, first grid point

# state name: (D, SCD); the first capture loads Q through D, SCE high captures SCD
STATES = {"D=0 SCD=1 Q=0 via D": (0, 1), "D=1 SCD=0 Q=1 via D": (1, 0)}
REFERENCE_PS = (1000.0, 1500.0)
REFERENCE_AGREE_PS = 0.1
STEP_PS = 0.1
STEPS = 25  # each side of the committed value
PUSHOUT = 1.10
TOLERANCE_PS = 0.5
READY_V = 0.01 * VDD
ERROR = re.compile(r"error|aborted|timestep too small|interrupted|fatal|can't find model|ignored", re.I)


@dataclass
class Row:
    offset_ps: float
    lead_ps: float
    q_ready_v: float
    q_end_v: float
    clk_q_ps: float | None  # None: not captured


def committed_point() -> dict:
    fig = figures.read(FIGURES)
    found = [r for r in figures.of(fig, "constraint", SDF)
             if (r["pin"], r["related_pin"], r["timing_type"], r["table"])
             == ("SCE", "CLK", "setup_rising", "rise_constraint")
             and abs(r["related_ns"] - POINT_NS) < 1e-9 and abs(r["constrained_ns"] - POINT_NS) < 1e-9]
    if len(found) != 1:
        pytest.fail(f"{FIGURES} holds {len(found)} records of {SDF} SCE setup_rising rise_constraint at "
                    f"({POINT_NS}, {POINT_NS}) ns, not one")
    return found[0]


def state_value_ps(point: dict, name: str) -> float:
    found = [s for s in point["states"] if s["state"] == name]
    if len(found) != 1 or "value_ps" not in found[0]:
        pytest.fail(f"the committed SCE setup point holds no solved state {name!r}: {point['states']}")
    assert found[0]["criterion"] == "ff_pushout"
    return found[0]["value_ps"]


def deck_text(d: int, scd: int, offsets_ps: list[float]) -> str:
    return DECK.read_text().format(
        model_lib=kit.model_lib(), section=kit.corner("tt_025C_1v80").section, netlist=kit.plain_netlist(),
        d_v=d * VDD, scd_v=scd * VDD,
        offsets_ps=" ".join(f"{o:.1f}" for o in offsets_ps))


def parse(out: str, offsets_ps: list[float], where: str) -> list[Row]:
    bad = [line for line in out.splitlines() if ERROR.search(line)]
    assert not bad, f"{where}: ngspice printed {bad[0]!r}"
    rows = []
    for line in out.splitlines():
        if line.startswith("sce_setup "):
            f = line.split()
            assert len(f) == 6, f"{where}: unparsed line {line!r}"
            rows.append(Row(float(f[1]), float(f[2]), float(f[3]), float(f[4]),
                            None if f[5] == "not_captured" else float(f[5])))
    assert [r.offset_ps for r in rows] == pytest.approx(offsets_ps, abs=1e-6), f"{where}: offsets missing"
    return rows


def run_states(tmp_path: Path, offsets: dict[str, list[float]]) -> dict[str, list[Row]]:
    """One ngspice process per state, both at once."""
    procs = {}
    try:
        for n, (name, (d, scd)) in enumerate(STATES.items()):
            deck = tmp_path / f"sce_setup_{n}.sp"
            deck.write_text(deck_text(d, scd, offsets[name]))
            procs[name] = subprocess.Popen([kit.tool("ngspice"), "-b", deck.name], cwd=tmp_path, text=True,
                                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, errors="replace")
        rows = {}
        for name, p in procs.items():
            out, _ = p.communicate()
            assert p.returncode == 0, f"{name}: ngspice returned {p.returncode}"
            rows[name] = parse(out, offsets[name], name)
        return rows
    finally:
        for p in procs.values():
            if p.poll() is None:
                p.kill()
                p.wait()


def test_the_table_value_is_the_largest_state():
    point = committed_point()
    assert point["all_states_searched"] is True
    values = [s["value_ps"] for s in point["states"]]
    assert point["value_ps"] == max(values)
    assert all(point["value_ps"] >= state_value_ps(point, name) for name in STATES)


def test_each_toggling_state_against_a_dense_sweep(tmp_path):
    assert kit.subckt_ports(kit.plain_netlist(), SDF) == PORTS
    point = committed_point()
    committed = {name: state_value_ps(point, name) for name in STATES}
    dense = {name: [round(v, 1) + k * STEP_PS for k in range(-STEPS, STEPS + 1)]
             for name, v in committed.items()}
    rows = run_states(tmp_path, {name: list(REFERENCE_PS) + offs for name, offs in dense.items()})
    for name, (d, _) in STATES.items():
        ref_a, ref_b, *sweep = rows[name]
        for r in rows[name]:
            assert abs(r.q_ready_v - d * VDD) <= READY_V, (name, r)  # the first capture set Q
            assert r.lead_ps == pytest.approx(r.offset_ps, abs=0.01), (name, r)
        assert ref_a.clk_q_ps is not None and ref_b.clk_q_ps is not None, (name, ref_a, ref_b)
        assert abs(ref_a.clk_q_ps - ref_b.clk_q_ps) <= REFERENCE_AGREE_PS, (name, ref_a, ref_b)
        limit_ps = PUSHOUT * ref_b.clk_q_ps
        passed = [r.clk_q_ps is not None and r.clk_q_ps <= limit_ps for r in sweep]
        # the pass edge lies inside the window
        assert not passed[0] and passed[-1], (name, [(r.offset_ps, r.clk_q_ps) for r in sweep], limit_ps)
        first = min(i for i in range(len(sweep)) if all(passed[i:]))
        assert abs(sweep[first].offset_ps - committed[name]) <= TOLERANCE_PS, (
            name, sweep[first].offset_ps, committed[name])
