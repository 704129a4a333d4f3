"""The plain library's dlxtp_1 and dlclkp_1 setup rise at the first grid point against a deck of our own."""

import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from lucidflop import figures, kit

pytestmark = pytest.mark.ngspice

DECK = Path(__file__).resolve().parents[1] / "cases/spice/level_second.sp"
FIGURES = Path(__file__).resolve().parents[2] / "lib/plain/lucidflop_plain_tt_025C_1v80.json"
VDD = 1.8
RAMP_PS = 10 / 0.6  # the 10 ps 20-80% slew as a 0-100% ramp
BAND_V = 0.1 * VDD
READY_V = 0.01 * VDD
PUSHOUT = 1.10
QUIET_PS = 2000.0
WINDOW_PS = 1000.0
REFERENCE_AGREE_PS = 0.1
# lucidflop's value +- BRACKET_PS: seven halvings leave RESOLUTION_PS
BRACKET_PS = 3.2
RESOLUTION_PS = 0.05
TOLERANCE_PS = 0.5
ERROR = re.compile(r"error|aborted|timestep too small|interrupted|fatal|can't find model|ignored", re.I)


@dataclass(frozen=True)
class Probe:
    related: list[tuple[float, float]]  # PWL (ps, V)
    tested: list[tuple[float, float]]
    t_from_ps: float  # the tested edges start here
    stop_ps: float


def pwl(high: bool, edges_ps: list[float]) -> list[tuple[float, float]]:
    """Straight ramps placed by their 50% times, alternating from the starting rail."""
    v = VDD if high else 0.0
    points = [(0.0, v)]
    for t in edges_ps:
        points += [(t - RAMP_PS / 2, v), (t + RAMP_PS / 2, VDD - v)]
        v = VDD - v
    return points


def rises(t, v) -> np.ndarray:
    """Times at which v rises through VDD/2, interpolated."""
    s = v - VDD / 2
    k = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    return t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k])


class Latch:
    name = "sky130_fd_sc_hd__dlxtp_1"
    pin = "D"
    ports = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    related, tested, output = "gate", "d", "q"
    references = (None,)  # GATE left open
    reference_key = "d_q_ref_ps"
    timing_type = "setup_falling"

    @staticmethod
    def stimulus(held: bool, offset_ps: float | None) -> Probe:
        """GATE pulses with D at the held level, D drops to 0 and GATE opens again; after the quiet time
        D rises and GATE falls offset_ps later."""
        t_open = 2100.0
        t_d = t_open + QUIET_PS
        gate = [100.0, 450.0, t_open] + ([] if offset_ps is None else [t_d + offset_ps])
        d = ([600.0] if held else []) + [t_d]
        edges = [t_d] if offset_ps is None else [t_d, t_d + offset_ps]
        return Probe(pwl(False, gate), pwl(held, d), min(edges) - RAMP_PS, max(edges) + WINDOW_PS)

    @staticmethod
    def delay_ps(t, gate, d, q) -> float | None:
        """D-Q (D's 50% to Q's last 50%) where Q ends at the new value, else None."""
        if abs(q[-1] - VDD) > BAND_V:
            return None
        return rises(t, q)[-1] - rises(t, d)[-1]


class ClockGate:
    name = "sky130_fd_sc_hd__dlclkp_1"
    pin = "GATE"
    ports = ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
    related, tested, output = "clk", "gate", "gclk"
    references = (500.0, 1000.0)  # GATE this far ahead of CLK
    reference_key = "gclk_rise_ref_ps"
    timing_type = "setup_rising"

    @staticmethod
    def stimulus(held: bool, offset_ps: float) -> Probe:
        """CLK rises with GATE at the held level and falls, then GATE drops to 0; after the quiet time
        GATE rises and CLK rises offset_ps later, high for 1 ns."""
        t_gate = 100.0 + QUIET_PS
        t_clk = t_gate + offset_ps
        clk = [100.0, 450.0, t_clk, t_clk + 1000.0]
        gate = ([600.0] if held else []) + [t_gate]
        return Probe(pwl(False, clk), pwl(held, gate), min(t_clk, t_gate) - RAMP_PS, clk[-1] + WINDOW_PS)

    @staticmethod
    def delay_ps(t, clk, gate, gclk) -> float | None:
        """GCLK's rise (CLK's 50% to GCLK's 50%) where GCLK makes a full-swing pulse, else None."""
        t_clk = rises(t, clk)[-1]
        after = t >= t_clk
        if gclk[after].max() < VDD - BAND_V or gclk[-1] > BAND_V:
            return None
        return rises(t[after], gclk[after])[0] - t_clk


def vector(points) -> str:
    return "[ " + " ".join(f"{t * 1e-12:.10e} {v:g}" for t, v in points) + " ]"


def simulate(cell, probes: list[Probe], folder: Path, tag: str) -> list[float | None]:
    """Every probe in one ngspice -b run; each one's delay."""
    names = [f"v({n})" for n in (cell.related, cell.tested, cell.output)]
    blocks = []
    for k, p in enumerate(probes):
        blocks += [f"alter @v{cell.related}[pwl] = {vector(p.related)}",
                   f"alter @v{cell.tested}[pwl] = {vector(p.tested)}",
                   f"tran 1p {p.stop_ps:.3f}p 0 1p",
                   f"wrdata {tag}_{k}.txt {' '.join(names)}",
                   "destroy all"]
    deck = folder / f"{tag}.sp"
    deck.write_text(DECK.read_text().format(
        cell=cell.name, related=cell.related, tested=cell.tested, output=cell.output,
        ports=" ".join(p.lower() for p in cell.ports), model_lib=kit.model_lib(),
        section=kit.corner("tt_025C_1v80").section, netlist=kit.netlist("plain", cell.name, folder),
        probes="\n".join(blocks)))
    run = subprocess.run([kit.tool("ngspice"), "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         errors="replace", env=kit.tool_env(folder / "home"))
    bad = [line for line in (run.stdout + run.stderr).splitlines() if ERROR.search(line)]
    assert run.returncode == 0 and not bad, f"{tag}: ngspice returned {run.returncode}, printed {bad[:1]}"

    delays = []
    for k, p in enumerate(probes):
        t, related, tested, out = np.loadtxt(folder / f"{tag}_{k}.txt", skiprows=1, unpack=True)
        t = t * 1e12
        assert t[-1] >= p.stop_ps - 1e-3, f"{tag} probe {k} stopped at {t[-1]:.3f} ps"
        # the history left the output low
        assert abs(np.interp(p.t_from_ps, t, out)) <= READY_V, (tag, k, np.interp(p.t_from_ps, t, out))
        keep = t >= p.t_from_ps
        delays.append(cell.delay_ps(t[keep], related[keep], tested[keep], out[keep]))
    return delays


def children_cpu_s() -> float:
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def committed_point(cell) -> tuple[dict, dict]:
    """The plain library's figure at (0.01, 0.01) ns and the reference of the state that set it."""
    fig = figures.read(FIGURES)
    table_id = (cell.name, cell.pin, cell.related.upper(), cell.timing_type, "rise_constraint")
    (point,) = [r for r in figures.of(fig, "constraint", cell.name)
                if figures.table_id(r) == table_id and (r["related_ns"], r["constrained_ns"]) == (0.01, 0.01)]
    (ref,) = [r for r in figures.of(fig, "reference", cell.name) if figures.table_id(r) == table_id
              and (r["related_ns"], r["constrained_ns"], r["state"]) == (0.01, 0.01, point["state"])]
    return point, ref


@pytest.mark.parametrize("cell", [Latch, ClockGate], ids=["dlxtp_1", "dlclkp_1"])
def test_setup_rise_of_the_state_that_sets_the_table(cell, tmp_path):
    assert kit.subckt_ports(kit.netlist("plain", cell.name, tmp_path), cell.name) == cell.ports
    point, ref_record = committed_point(cell)
    cpu_deck_s = children_cpu_s()
    held = point["state"].endswith("held=1")
    centre_ps = point["value_ps"]

    # references and both ends of the bracket
    low_ps, high_ps = centre_ps - BRACKET_PS, centre_ps + BRACKET_PS
    offsets = [*cell.references, low_ps, high_ps]
    *refs, low, high = simulate(cell, [cell.stimulus(held, o) for o in offsets], tmp_path, "ends")
    assert all(r is not None for r in refs), refs
    if len(refs) == 2:
        assert abs(refs[0] - refs[1]) <= REFERENCE_AGREE_PS, refs
    ref_ps = refs[-1]
    limit_ps = PUSHOUT * ref_ps
    assert abs(ref_ps - ref_record[cell.reference_key]) <= TOLERANCE_PS
    assert low is None or low > limit_ps, (low_ps, low, limit_ps)
    assert high is not None and high <= limit_ps, (high_ps, high, limit_ps)

    # bisection
    step = 0
    while high_ps - low_ps > RESOLUTION_PS * (1 + 1e-9):
        mid_ps = (low_ps + high_ps) / 2
        (delay,) = simulate(cell, [cell.stimulus(held, mid_ps)], tmp_path, f"step{step}")
        if delay is not None and delay <= limit_ps:
            high_ps = mid_ps
        else:
            low_ps = mid_ps
        step += 1
    print(f"\n{cell.name} {point['state']}: deck {high_ps:.3f} ps (fails at {low_ps:.3f}), library "
          f"{centre_ps:.3f} ps; reference {ref_ps:.3f} ps, lucidflop {ref_record[cell.reference_key]:.3f} ps; "
          f"ngspice CPU {children_cpu_s() - cpu_deck_s:.0f} s in {step + 1} -b runs")
    assert abs(high_ps - centre_ps) <= TOLERANCE_PS, (point["state"], high_ps, centre_ps)
