"""The start check: fixed pairs solved from a snapshot and from the whole history (design review T7)."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit
from ..errors import LucidflopError
from ..spice import Cache, kept_session, run_jobs
from ..sweep import flop, states, table
from ..sweep.context import Context

NS, PS, FF = 1e-9, 1e-12, 1e-15
# |snapshot - history| of one state's constraint (Method, Probe start)
LIMIT_PS = 0.2
LOAD_F = 0.5 * FF  # the first load index of dfxtp_1, as its constraint tables


class StartError(LucidflopError):
    """A pair that cannot be solved or judged."""


@dataclass(frozen=True)
class Pair:
    """One state of one constraint point, solved both ways on one netlist."""

    cell: str
    netlist: str
    pin: str
    kind: str
    edge: str
    state: str
    related_ns: float
    constrained_ns: float

    def __str__(self) -> str:
        return (f"{self.cell} {self.netlist} {self.pin} {self.kind} {self.edge} {self.state} "
                f"({self.related_ns:g}, {self.constrained_ns:g}) ns")


# One state a state group a netlist, at the first and the last shipped index point. Setup rise with Q
# starting high moved most with a snapshot taken at the capture's end instead of 2 ns later: 18.9 ps
# extracted, 1.4 ps plain (run bench-quiet-d30c6dfaeb89).
# A latch and a clock gate take both levels they held before their window opened (the DC point alone
# cannot tell them apart): the held 1 at both points, the held 0 at the first.
PAIRS = tuple(
    Pair("sky130_fd_sc_hd__dfxtp_1", n, "D", "setup", "rise", "Q=1", x, x)
    for n in ("plain", "extracted") for x in (0.01, 1.5)
) + tuple(
    Pair(cell, n, pin, kind, edge, f"{stored}=1 held={held}", x, x)
    for cell, pin, kind, edge, stored in (("sky130_fd_sc_hd__dlxtp_1", "D", "setup", "fall", "Q"),
                                          ("sky130_fd_sc_hd__dlclkp_1", "GATE", "hold", "fall", "M0"))
    for n in ("plain", "extracted") for held, x in ((1, 0.01), (1, 1.5), (0, 0.01))
) + (
    # SCE's load through SCD: SCE high and SCD moved at the first capture
    Pair("sky130_fd_sc_hd__sdfxtp_1", "plain", "SCE", "setup", "rise", "D=0 SCD=1 Q=0 via SCD", 0.01, 0.01),
)


@dataclass(frozen=True)
class Job:
    pair: Pair
    start: str
    root: str


def _state(c: cells.Cell, p: Pair) -> states.State:
    found = [st for st in states.constraint_states(c, p.pin, p.kind, p.edge) if st.name == p.state]
    if len(found) != 1:
        raise StartError(f"{p}: {c.name} has no state {p.state} of {p.kind} {p.pin} {p.edge}")
    return found[0]


def run_job(job: Job, run_dir: Path) -> dict:
    """One state solved cold from one start: its value, transients run and CPU seconds (ngspice included),
    the decks' model loads apart and a snapshot's history counted on its own."""
    from ..bench import CpuMeter

    p = job.pair
    c = cells.get(p.cell)
    ctx = Context(c, kit.corner("tt_025C_1v80"), p.netlist, Path(job.root))
    cache = Cache.of_project(Path(job.root))
    s = kept_session((ctx.tran_deck(), str(run_dir)), lambda: ctx.session(run_dir, f"start_{p.netlist}"))
    st = _state(c, p)
    spec = flop.ProbeSpec(st, p.related_ns * NS, p.constrained_ns * NS, LOAD_F, start=job.start)
    meter = CpuMeter(s)
    s.command("echo load")
    history_cpu_s = 0.0
    if job.start == "snapshot":
        hist = ctx.history_session(s)
        hist.command("echo load")
        c0 = meter.now()
        table.sweeps(ctx).take_snapshot(ctx, s, cache, st, LOAD_F)
        history_cpu_s = meter.now() - c0
    steps, c0 = s.steps, meter.now()
    res = table.sweeps(ctx).search(ctx, s, cache, spec)
    return {"value_ps": res.value_s / PS, table.reference_keys(ctx)[0]: res.clk_q_ref_s / PS,
            "probes": res.probes + res.reference_probes, "transients_run": s.steps - steps,
            "cpu_s": meter.now() - c0, "history_cpu_s": history_cpu_s}


@dataclass
class Row:
    pair: Pair
    snapshot_ps: float
    history_ps: float
    snapshot: dict
    history: dict

    @property
    def diff_ps(self) -> float:
        return abs(self.snapshot_ps - self.history_ps)


def judge(rows: list[Row], limit_ps: float = LIMIT_PS) -> list[Row]:
    """The rows whose two starts differ by more than the limit; an empty list passes."""
    if not rows:
        raise StartError("no pair was solved: the start check has nothing to judge")
    return [r for r in rows if not r.diff_ps <= limit_ps]


def run(pairs: tuple[Pair, ...] = PAIRS, root: Path | None = None, workers: int | None = None) -> list[Row]:
    root = (root or Path.cwd()).resolve()
    jobs = [Job(p, start, str(root)) for p in pairs for start in flop.STARTS]
    results = run_jobs(run_job, jobs, workers=workers, desc="start pairs")
    got = {(j.pair, j.start): r for j, r in zip(jobs, results)}
    return [Row(p, got[(p, "snapshot")]["value_ps"], got[(p, "history")]["value_ps"],
                got[(p, "snapshot")], got[(p, "history")]) for p in pairs]
