"""Benchmarks: a constraint point, both probe starts, and the runs that chose tmax, the quiet time and the retry ladder."""

from __future__ import annotations

import argparse
import json
import os
import re
import sys
import tempfile
import time
from contextlib import contextmanager
from dataclasses import dataclass, replace
from pathlib import Path

from . import cells, kit
from .build import code_digest
from .errors import LucidflopError
from .liberty import read_cell_grids
from .measure import warm_start
from .records import atomic_write, run_id
from .spice import Cache, run_jobs, worker_count
from .sweep import flop, states, waves
from .sweep.context import Context

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
NS, PS, FF = 1e-9, 1e-12, 1e-15

# goals of the point benchmark
WARM_TRANSIENTS_PER_STATE = 10
BASELINE_CPU_S = 60.0  # setup-20d76535b529, before the early edge placement
FLOOR_RATIO = 1.2
FLOOR_REPEATS = 10

# tmax ladder of the halving runs, largest first
TMAX_LADDER_S = (8e-12, 4e-12, 2e-12, 1e-12, 0.5e-12)
AGREE_S = 0.1e-12

_ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


class BenchError(LucidflopError):
    """A benchmark that could not measure what it was asked to."""


def _child_cpu_s(pid: int) -> float:
    """utime + stime of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class CpuMeter:
    """CPU seconds of this process and of the session's ngspice and its companions' (the history deck),
    over a block. A companion started inside the block counts from its start."""

    def __init__(self, session):
        self.session = session

    def now(self) -> float:
        return time.process_time() + sum(_child_cpu_s(pid) for pid in self.session.pids)


def _analysis_s(session) -> float:
    found = _ANALYSIS.findall(session.command("rusage time"))
    if len(found) != 1:
        raise BenchError("ngspice's `rusage time` printed no single 'Total analysis time'")
    return float(found[0])


@contextmanager
def _fresh_cache(run_dir: Path):
    """An empty cache for one job, removed afterwards: the benchmarks time runs, not hits."""
    with tempfile.TemporaryDirectory(prefix="bench-cache-", dir=run_dir) as folder:
        yield Cache(Path(folder))


def _context() -> Context:
    return Context(cells.get(CELL), kit.corner(CORNER), "plain")


# ------------------------------------------------------------------------------ the point bench

@dataclass(frozen=True)
class PointJob:
    kind: str
    edge: str
    related_slew_s: float
    constrained_slew_s: float
    load_f: float
    warm: tuple  # ((state name, centre, half), ...) or ()


def _solve(job: PointJob, run_dir: Path) -> dict:
    """One point, every state, on a fresh cache: transients and CPU per state, and the floor."""
    ctx = _context()
    warm = {name: (centre, half) for name, centre, half in job.warm}
    with _fresh_cache(run_dir) as cache, ctx.session(run_dir, f"bench_{job.kind}") as s:
        meter = CpuMeter(s)
        c0 = time.process_time()
        s.command("echo load")
        ctx.history_session(s).command("echo load")
        load_cpu = meter.now() - c0
        per_state = []
        last_probe = None
        for st in states.constraint_states(ctx.cell, "D", job.kind, job.edge):
            spec = flop.ProbeSpec(st, job.related_slew_s, job.constrained_slew_s, job.load_f)
            n0, c1 = s.steps, meter.now()
            res = flop.search(ctx, s, cache, spec, warm=warm.get(st.name))
            per_state.append({
                "state": st.name, "criterion": res.criterion, "value_ps": res.value_s / PS,
                "reference_transients": res.reference_probes, "search_transients": res.probes,
                "transients_run": s.steps - n0, "cpu_s": meter.now() - c1,
                "warm": None if st.name not in warm else [warm[st.name][0] / PS, warm[st.name][1] / PS],
            })
            last_probe = (spec, res, flop.take_snapshot(ctx, s, cache, st, job.load_f))
        floor = _floor(ctx, s, meter, *last_probe)
    return {"load_cpu_s": load_cpu, "states": per_state, **floor}


def _floor(ctx: Context, session, meter: CpuMeter, spec: flop.ProbeSpec, res: flop.ConstraintResult,
           snap) -> dict:
    """The solved offset's probe, run FLOOR_REPEATS times as a step (tran, wrdata, read, destroy) and as a
    bare tran timed by ngspice's own `rusage time`."""
    run = replace(spec, window_s=res.reference.window_s, place_for_s=None)
    plan, commands, names = flop.probe_step(ctx, run, res.value_s, snap)
    # interleaved, so that a busy machine slows both alike
    step_cpu, bare = [], []
    for _ in range(FLOOR_REPEATS):
        c0 = meter.now()
        w = session.step(commands, names)
        flop.measure_probe(w, plan, spec.kind, spec.edge, spec.state.start_q_high, spec.state.captured_high,
                           ctx.th, names)
        step_cpu.append(meter.now() - c0)
        for line in commands[:-1]:
            session.command(line)
        a0 = _analysis_s(session)
        session.command(commands[-1])
        bare.append(_analysis_s(session) - a0)
        session.command("destroy all")
    step_s, floor_s = sum(step_cpu) / len(step_cpu), sum(bare) / len(bare)
    return {"floor_probe_state": spec.state.name, "floor_probe_offset_ps": res.value_s / PS,
            "floor_probe_tstop_ns": plan.tstop / NS, "step_cpu_s": step_s, "bare_tran_s": floor_s,
            "ratio_to_floor": step_s / floor_s}


def bench_point(out: Path, workers: int | None) -> int:
    load = 1.3 * FF
    diagonal = [0.01 * NS, 0.255 * NS, 0.5 * NS]  # the first grid point, the dense midpoint, (0.5, 0.5) ns
    kinds = [("setup", "rise"), ("hold", "rise")]
    cold_jobs = [PointJob(k, e, x, x, load, ()) for k, e in kinds for x in diagonal]
    solved = run_jobs(_solve, cold_jobs, workers=workers, desc="bench cold")
    cold = {(j.kind, j.related_slew_s): r for j, r in zip(cold_jobs, solved)}

    # warm: the two bench points, each state from the linear prediction of its two diagonal neighbours
    points = [diagonal[0], diagonal[2]]
    warm_jobs = []
    for k, e in kinds:
        for x in points:
            near = sorted((n for n in diagonal if n != x), key=lambda n: abs(n - x))
            starts = []
            for i, st in enumerate(cold[(k, x)]["states"]):
                centre, half = warm_start([(n / NS, cold[(k, n)]["states"][i]["value_ps"] * PS) for n in near], x / NS)
                starts.append((st["state"], centre, half))
            warm_jobs.append(PointJob(k, e, x, x, load, tuple(starts)))
    warm = run_jobs(_solve, warm_jobs, workers=workers, desc="bench warm")
    cold_jobs = [j for j in cold_jobs if j.related_slew_s in points]
    cold = [cold[(j.kind, j.related_slew_s)] for j in cold_jobs]

    inputs = {"cell": CELL, "corner": CORNER, "netlist": "plain", "load_f": load, "diagonal": diagonal,
              "kinds": kinds, "code_sha256": code_digest(), **_context().key_parts}
    rid = run_id("bench", inputs)
    rows = []
    print(f"make bench: {CELL} plain {CORNER}, load {load / FF:g} fF, run {rid}")
    print(f"{'point':<26} {'state':<5} {'crit':<10} {'value_ps':>8} {'cold ref+search':>15} "
          f"{'warm ref+search':>15} {'cpu_s cold':>10} {'cpu_s/tran':>10}")
    for job, c, w in zip(cold_jobs, cold, warm):
        label = f"{job.kind} {job.edge} ({job.related_slew_s / NS:g}, {job.constrained_slew_s / NS:g}) ns"
        for sc, sw in zip(c["states"], w["states"]):
            if abs(sc["value_ps"] - sw["value_ps"]) > 0.1:
                raise BenchError(f"{label} {sc['state']}: warm {sw['value_ps']:.3f} ps against cold {sc['value_ps']:.3f} ps")
            per_tran = sc["cpu_s"] / sc["transients_run"]
            print(f"{label:<26} {sc['state']:<5} {sc['criterion']:<10} {sc['value_ps']:8.2f} "
                  f"{sc['reference_transients']:>7} + {sc['search_transients']:<5} "
                  f"{sw['reference_transients']:>7} + {sw['search_transients']:<5} {sc['cpu_s']:10.2f} {per_tran:10.3f}")
        cpu_point = sum(st["cpu_s"] for st in c["states"])
        cpu_warm = sum(st["cpu_s"] for st in w["states"])
        print(f"{'':<26} point: cpu_s cold {cpu_point:.2f}, warm {cpu_warm:.2f} (model load {c['load_cpu_s']:.1f} s "
              f"apart); step {c['step_cpu_s']:.3f} s against bare tran {c['bare_tran_s']:.3f} s "
              f"= {c['ratio_to_floor']:.2f}x ({c['floor_probe_state']}, tstop {c['floor_probe_tstop_ns']:.2f} ns)")
        rows.append({"point": label, "cold": c, "warm": w, "cpu_point_cold_s": cpu_point,
                     "cpu_point_warm_s": cpu_warm})
    worst_warm = max(st["search_transients"] for r in rows for st in r["warm"]["states"])
    worst_cpu = max(r["cpu_point_cold_s"] + r["cold"]["load_cpu_s"] for r in rows)
    worst_ratio = max(r["cold"]["ratio_to_floor"] for r in rows)
    goals = [
        ("warm search transients a state", worst_warm, WARM_TRANSIENTS_PER_STATE, worst_warm <= WARM_TRANSIENTS_PER_STATE),
        ("cold CPU s a point, its model load in", round(worst_cpu, 2), BASELINE_CPU_S / 4, worst_cpu <= BASELINE_CPU_S / 4),
        ("step CPU over bare tran", round(worst_ratio, 3), FLOOR_RATIO, worst_ratio <= FLOOR_RATIO),
    ]
    print("goals:")
    for name, got, limit, ok in goals:
        print(f"  {name:<40} {got:>8} (goal <= {limit:g})  {'met' if ok else 'missed'}")
    report = {"run_id": rid, "inputs": inputs, "rows": rows,
              "goals": [{"goal": g[0], "figure": g[1], "limit": g[2], "met": g[3]} for g in goals]}
    atomic_write(out / f"{rid}.json", json.dumps(report, indent=1, sort_keys=True, default=str) + "\n")
    print(f"report: {out / (rid + '.json')}")
    return 0


# ----------------------------------------------------------------------------- the tmax halving

@dataclass(frozen=True)
class TmaxJob:
    table: str  # 'setup' | 'hold' | 'delay'
    edge: str
    slew_1_s: float  # related slew (constraints) or input slew (delay)
    slew_2_s: float  # constrained slew (constraints); load in F for delay
    load_f: float


def _figures_at(job: TmaxJob, ctx: Context, session, cache, tmax: float) -> dict:
    if job.table == "delay":
        r = flop.delay_point(ctx, session, cache, job.slew_1_s, job.slew_2_s, tmax=tmax)
        return {k: v / PS for k, v in r.items()}
    p = flop.solve_point(ctx, session, cache, "D", job.table, job.edge, job.slew_1_s, job.slew_2_s, job.load_f,
                         tmax_s=tmax)
    out = {}
    for r in p.results:
        out[f"{job.table}_{r.state.name}"] = r.value_s / PS
        out[f"clk_q_ref_{r.state.name}"] = r.reference.clk_q_s / PS
    return out


def _halving(job: TmaxJob, run_dir: Path) -> dict:
    """Figures at each tmax of the ladder, from the largest down, until one agrees with its half. A
    failed run is kept as its message: that tmax and the one above it are not chosen."""
    ctx = _context()
    ladder = []
    with _fresh_cache(run_dir) as cache, ctx.session(run_dir, f"tmax_{job.table}") as s:
        for tmax in TMAX_LADDER_S:
            try:
                figs = _figures_at(job, ctx, s, cache, tmax)
            except LucidflopError as exc:
                figs = {"error": str(exc).splitlines()[0]}
            ladder.append([tmax / PS, figs, None])
            if len(ladder) < 2:
                continue
            big, small = ladder[-2][1], figs
            if "error" in big or "error" in small:
                continue
            moved = max(abs(big[k] - small[k]) for k in small)
            ladder[-2][2] = moved
            if moved < AGREE_S / PS:
                return {"ladder": ladder, "chosen_ps": ladder[-2][0]}
    return {"ladder": ladder, "chosen_ps": None}


def bench_tmax(out: Path, workers: int | None) -> int:
    ctx = _context()
    grids = read_cell_grids(kit.shipped_liberty(CORNER), CELL)
    load = 0.0005e-12  # the commands' default load: the first CLK->Q load index
    jobs = []
    for table in ("setup", "hold"):
        for edge in ("rise", "fall"):
            i1, i2 = grids[("D", "CLK", f"{table}_rising", f"{edge}_constraint")]
            for a, b in ((0, 0), (len(i1) // 2, len(i2) // 2), (-1, -1)):
                jobs.append(TmaxJob(table, edge, i1[a] * NS, i2[b] * NS, load))
    i1, i2 = grids[("Q", "CLK", "rising_edge", "cell_rise")]
    for a, b in ((0, 0), (len(i1) // 2, len(i2) // 2), (-1, -1)):
        jobs.append(TmaxJob("delay", "rise", i1[a] * NS, i2[b] * 1e-12, i2[b] * 1e-12))
    results = run_jobs(_halving, jobs, workers=workers, desc="tmax halving")
    inputs = {"cell": CELL, "corner": CORNER, "netlist": "plain", "load_f": load, "ladder_s": TMAX_LADDER_S,
              "jobs": [j.__dict__ for j in jobs], "code_sha256": code_digest(), **ctx.key_parts}
    rid = run_id("bench-tmax", inputs)
    print(f"make bench-tmax: {CELL} plain {CORNER}, run {rid}; each row: tmax and the largest move of any "
          f"figure against half of it")
    for j, r in zip(jobs, results):
        ladder = ", ".join(f"{t:g} ps: " + ("error" if "error" in f else "-" if m is None else f"{m:.3f}")
                           for t, f, m in r["ladder"])
        print(f"  {j.table:<5} {j.edge:<4} ({j.slew_1_s / NS:g} ns, "
              f"{j.slew_2_s / NS if j.table != 'delay' else j.slew_2_s / 1e-12:g} {'ns' if j.table != 'delay' else 'pF'})"
              f"  chosen {r['chosen_ps']} ps   [{ladder}]")
        for t, f, _ in r["ladder"]:
            if "error" in f:
                print(f"      at {t:g} ps: {f['error']}")
    report = {"run_id": rid, "inputs": inputs, "results": results}
    atomic_write(out / f"{rid}.json", json.dumps(report, indent=1, sort_keys=True, default=str) + "\n")
    print(f"report: {out / (rid + '.json')}")
    return 0


# ---------------------------------------------------------------------- the quiet time before the edge

QUIET_LADDER_S = (0.0, 1.0e-9, 2.0e-9, 4.0e-9, 8.0e-9, 16.0e-9, 32.0e-9)


@dataclass(frozen=True)
class QuietJob:
    netlist: str
    kind: str
    edge: str
    quiet_s: float


def _quiet(job: QuietJob, run_dir: Path) -> dict:
    """Every state of a point at the first grid point, from a snapshot taken quiet_s after E1."""
    waves.QUIET_S = job.quiet_s
    ctx = Context(cells.get(CELL), kit.corner(CORNER), job.netlist)
    with _fresh_cache(run_dir) as cache, ctx.session(run_dir, f"quiet_{job.kind}") as s:
        p = flop.solve_point(ctx, s, cache, "D", job.kind, job.edge, 10 * PS, 10 * PS, 0.5 * FF)
    return {r.state.name: [r.value_s / PS, r.clk_q_ref_s / PS] for r in p.results}


def bench_quiet(out: Path, workers: int | None) -> int:
    jobs = [QuietJob(n, k, e, q) for n in ("extracted", "plain") for k in ("setup", "hold") for e in ("rise", "fall")
            for q in QUIET_LADDER_S]
    results = run_jobs(_quiet, jobs, workers=workers, desc="quiet time")
    inputs = {"cell": CELL, "corner": CORNER, "ladder_s": QUIET_LADDER_S, "code_sha256": code_digest(),
              "netlist_sha256": {n: kit.file_digest(kit.netlist(n, CELL)) for n in ("extracted", "plain")},
              **_context().key_parts}
    rid = run_id("bench-quiet", inputs)
    print(f"make bench-quiet: {CELL} {CORNER}, 10 ps slews, 0.5 fF, run {rid}; value (clk_q_ref) in ps "
          f"a state, and its move against the longest quiet time")
    rows = {}
    for j, r in zip(jobs, results):
        rows.setdefault((j.netlist, j.kind, j.edge), []).append((j.quiet_s, r))
    for (n, k, e), ladder in rows.items():
        last = ladder[-1][1]
        for q, r in ladder:
            cells_text = "  ".join(f"{st} {v:8.3f} ({ref:7.2f}) {v - last[st][0]:+6.3f}" for st, (v, ref) in r.items())
            print(f"  {n:<9} {k:<5} {e:<4} quiet {q / NS:3.1f} ns  {cells_text}")
    report = {"run_id": rid, "inputs": inputs, "results": [[j.__dict__, r] for j, r in zip(jobs, results)]}
    atomic_write(out / f"{rid}.json", json.dumps(report, indent=1, sort_keys=True, default=str) + "\n")
    print(f"report: {out / (rid + '.json')}")
    return 0


# ------------------------------------------------------------------- snapshot against history start

COLD_TRANSIENTS_PER_POINT = 16  # budget, search transients a state
SNAPSHOT_CPU_PER_STATE_S = 3.0  # at 10 ps slews, from a snapshot
START_LOAD_F = 0.5 * FF  # the constraint tables' load: the first load index


@dataclass(frozen=True)
class StartJob:
    netlist: str
    kind: str
    edge: str
    related_slew_s: float
    constrained_slew_s: float
    start: str


def _start_point(job: StartJob, run_dir: Path) -> dict:
    """Every state of a point from one start, cold, on a fresh cache; the histories apart."""
    ctx = Context(cells.get(CELL), kit.corner(CORNER), job.netlist)
    with _fresh_cache(run_dir) as cache, ctx.session(run_dir, f"start_{job.kind}") as s:
        meter = CpuMeter(s)
        s.command("echo load")
        history = {"runs": 0, "cpu_s": 0.0}
        sts = states.constraint_states(ctx.cell, "D", job.kind, job.edge)
        if job.start == "snapshot":
            ctx.history_session(s).command("echo load")
            n0, c0 = ctx.history_session(s).steps, meter.now()
            for st in sts:
                flop.take_snapshot(ctx, s, cache, st, START_LOAD_F)
            history = {"runs": ctx.history_session(s).steps - n0, "cpu_s": meter.now() - c0}
        per_state = []
        for st in sts:
            spec = flop.ProbeSpec(st, job.related_slew_s, job.constrained_slew_s, START_LOAD_F, start=job.start)
            n0, c1 = s.steps, meter.now()
            res = flop.search(ctx, s, cache, spec)
            per_state.append({"state": st.name, "value_ps": res.value_s / PS,
                              "reference_transients": res.reference_probes, "search_transients": res.probes,
                              "transients_run": s.steps - n0, "cpu_s": meter.now() - c1})
    return {"history": history, "states": per_state}


def bench_snapshot(out: Path, workers: int | None) -> int:
    grids = read_cell_grids(kit.shipped_liberty(CORNER), CELL)
    points = []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            i1, i2 = grids[("D", "CLK", f"{kind}_rising", f"{edge}_constraint")]
            points += [(kind, edge, i1[0] * NS, i2[0] * NS), (kind, edge, 0.5 * NS, 0.5 * NS)]
    jobs = [StartJob(n, k, e, x, y, start) for n in ("plain", "extracted") for k, e, x, y in points
            for start in flop.STARTS]
    results = run_jobs(_start_point, jobs, workers=workers, desc="snapshot against history")
    got = {j: r for j, r in zip(jobs, results)}
    inputs = {"cell": CELL, "corner": CORNER, "load_f": START_LOAD_F, "points": points, "code_sha256": code_digest(),
              "netlist_sha256": {n: kit.file_digest(kit.netlist(n, CELL)) for n in ("extracted", "plain")},
              **_context().key_parts}
    rid = run_id("bench-snapshot", inputs)
    print(f"make bench-snapshot: {CELL} {CORNER}, load {START_LOAD_F / FF:g} fF, cold searches on a fresh cache, "
          f"run {rid}")
    print(f"{'netlist':<9} {'point':<26} {'state':<5} {'snapshot_ps':>11} {'history_ps':>10} {'diff_ps':>7} "
          f"{'ref+search snap':>15} {'hist':>9} {'cpu_s snap':>10} {'hist':>6}")
    rows, worst_diff, worst_search, worst_cpu10 = [], 0.0, 0, 0.0
    for j in jobs:
        if j.start != "snapshot":
            continue
        h = got[replace(j, start="history")]
        sn = got[j]
        label = f"{j.kind} {j.edge} ({j.related_slew_s / NS:g}, {j.constrained_slew_s / NS:g}) ns"
        for a, b in zip(sn["states"], h["states"]):
            diff = a["value_ps"] - b["value_ps"]
            worst_diff = max(worst_diff, abs(diff))
            worst_search = max(worst_search, a["search_transients"])
            if j.related_slew_s == j.constrained_slew_s == 0.01 * NS:
                worst_cpu10 = max(worst_cpu10, a["cpu_s"])
            print(f"{j.netlist:<9} {label:<26} {a['state']:<5} {a['value_ps']:11.3f} {b['value_ps']:10.3f} "
                  f"{diff:+7.3f} {a['reference_transients']:>7} + {a['search_transients']:<5} "
                  f"{b['reference_transients']:>3} + {b['search_transients']:<3} {a['cpu_s']:10.2f} {b['cpu_s']:6.2f}")
        cpu_s, cpu_h = sum(a["cpu_s"] for a in sn["states"]), sum(b["cpu_s"] for b in h["states"])
        print(f"{'':<9} {'':<26} point: CPU-s {cpu_s:.2f} snapshot, {cpu_h:.2f} history; the histories "
              f"({sn['history']['runs']} runs) {sn['history']['cpu_s']:.2f} CPU-s with their deck's load, apart")
        rows.append({"netlist": j.netlist, "point": label, "snapshot": sn, "history": h})
    goals = [
        ("cold search transients a state", worst_search, COLD_TRANSIENTS_PER_POINT,
         worst_search <= COLD_TRANSIENTS_PER_POINT),
        ("CPU-s a state from a snapshot, 10 ps slews", round(worst_cpu10, 2), SNAPSHOT_CPU_PER_STATE_S,
         worst_cpu10 <= SNAPSHOT_CPU_PER_STATE_S),
    ]
    print(f"largest |snapshot - history| {worst_diff:.3f} ps")
    print("budgets:")
    for name, figure, limit, ok in goals:
        print(f"  {name:<44} {figure:>8} (budget <= {limit:g})  {'met' if ok else 'missed'}")
    report = {"run_id": rid, "inputs": inputs, "rows": rows, "largest_diff_ps": worst_diff,
              "goals": [{"goal": g[0], "figure": g[1], "limit": g[2], "met": g[3]} for g in goals]}
    atomic_write(out / f"{rid}.json", json.dumps(report, indent=1, sort_keys=True, default=str) + "\n")
    print(f"report: {out / (rid + '.json')}")
    return 0


# ------------------------------------------------------------- the "Timestep too small" ladder

SAMPLE = Path("tests/cases/sample.toml")


def bench_retry(out: Path, workers: int | None, libs: Path = Path("lib")) -> int:
    """The committed sample solved again with each change of the ladder made to every step, against
    the committed figures: each change must move no figure by more than the re-run's 0.1 ps."""
    from . import figures, rerun
    from .sweep.context import LADDER

    rows, report = [], []
    for netlist in kit.NETLISTS:
        path = libs / netlist / f"lucidflop_{netlist}_{CORNER}.json"
        fig = figures.read(path)
        for change in (None, *LADDER):
            t0 = time.process_time()
            _, got, _ = rerun.rerun(fig, SAMPLE, workers=workers, force=change)
            moves = [r for r in got if r.move_ps is not None]
            worst = max(moves, key=lambda r: r.move_ps, default=None)
            bad = [r for r in got if not r.ok]
            rows.append((netlist, change or "none", len(moves), worst, len(bad)))
            report.append({"netlist": netlist, "change": change, "figures": len(moves), "off": len(bad),
                           "worst_move_ps": None if worst is None else worst.move_ps,
                           "worst": None if worst is None else f"{worst.point}, {worst.what}",
                           "off_rows": [f"{r.point}, {r.what}: {r.committed} then {r.fresh}" for r in bad],
                           "parent_cpu_s": round(time.process_time() - t0, 1)})
    inputs = {"figures": [str(libs / n) for n in kit.NETLISTS], "sample": SAMPLE.read_text(), "ladder": LADDER,
              "code_sha256": code_digest()}
    rid = run_id("bench-retry", inputs)
    print(f"make bench-retry: run {rid}; the sample of {SAMPLE} solved again with each change made to every "
          f"step, against the committed figures (limit {rerun.TOLERANCE_PS:g} ps)")
    print(f"  {'netlist':10} {'change':14} {'figures':>7} {'largest move ps':>15} {'off':>4}  where")
    for netlist, change, n, worst, off in rows:
        move = "-" if worst is None else f"{worst.move_ps:.4f}"
        where = "" if worst is None else f"{worst.point}, {worst.what}"
        print(f"  {netlist:10} {change:14} {n:7d} {move:>15} {off:4d}  {where}")
    atomic_write(out / f"{rid}.json", json.dumps({"run_id": rid, "inputs": inputs, "rows": report}, indent=1,
                                                 sort_keys=True, default=str) + "\n")
    print(f"report: {out / (rid + '.json')}")
    return 0 if all(off == 0 for *_, off in rows) else 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lucidflop.bench")
    ap.add_argument("what", choices=["point", "tmax", "quiet", "snapshot", "retry"])
    ap.add_argument("--out", default="build/bench")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--libs", default="lib", help="retry: the folder holding NETLIST/ figures")
    a = ap.parse_args(argv)
    workers = worker_count(a.workers)
    try:
        if a.what == "retry":
            return bench_retry(Path(a.out), workers, Path(a.libs))
        run = {"point": bench_point, "tmax": bench_tmax, "quiet": bench_quiet, "snapshot": bench_snapshot}[a.what]
        return run(Path(a.out), workers)
    except LucidflopError as exc:
        print(f"bench: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
