"""lucidflop command line: one sub-command per verb.

    lucidflop setup sky130_fd_sc_hd__dfxtp_1 --arc CLK:D --edge rise
    lucidflop hold sky130_fd_sc_hd__dfxtp_1 --arc CLK:D --edge rise
    lucidflop lib --netlist extracted --cells sky130_fd_sc_hd__dfxtp_1
    lucidflop lib --from-figures lib/plain/lucidflop_plain_tt_025C_1v80.json --out build/lib/plain
    lucidflop lib --from-figures lib/plain/lucidflop_plain_tt_025C_1v80.json --rerun tests/cases/sample.toml --out build/lib/plain
    lucidflop check unseen --netlist plain
    lucidflop cells
    lucidflop check mapping --lib lib/plain/lucidflop_plain_tt_025C_1v80.lib
    lucidflop check sta --lib lib/extracted/lucidflop_extracted_tt_025C_1v80.lib
    lucidflop check complete

Exit codes (README, Exit codes): 0 done; 1 a failed run or a missed gate; 2 bad input (an unknown cell,
an arc the cell lacks, a slew off the grid, a missing input file, $PDK_ROOT or tool); 130 an interrupt.
"""

from __future__ import annotations

import argparse
import re
import signal
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

from . import cells, kit, runs
from .errors import LucidflopError

_UNITS = {
    "time": {"s": 1.0, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15},
    "cap": {"f": 1.0, "pf": 1e-12, "ff": 1e-15},
}


class InputError(LucidflopError):
    """Bad input on the command line."""


def quantity(text: str, kind: str) -> float:
    """'0.05ns' -> 5e-11; '2fF' -> 2e-15. A unit is required."""
    m = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]+)\s*", text)
    if not m or m.group(2).lower() not in _UNITS[kind]:
        units = ", ".join(_UNITS[kind])
        raise InputError(f"{text!r} is no {kind} with a unit ({units})")
    return float(m.group(1)) * _UNITS[kind][m.group(2).lower()]


def _in_range(value: float, index: list[float], scale: float, what: str, unit: str) -> float:
    lo, hi = index[0] * scale, index[-1] * scale
    if not (lo * (1 - 1e-9) <= value <= hi * (1 + 1e-9)):
        raise InputError(
            f"{what} {value / scale:g} {unit} lies outside the grid's range {index[0]:g} to {index[-1]:g} {unit}"
        )
    return value


# ------------------------------------------------------------------------------------------ setup

@dataclass
class Point:
    """One constraint point of a command: cell, arc, slews and load checked against the grid; its sweep
    context, the record's inputs and run id."""

    kind: str
    edge: str
    netlist: str
    cell: cells.Cell
    arc: cells.Arc
    corner: kit.Corner
    rs: float
    cs: float
    load: float
    ctx: object
    inputs: dict
    rid: str

    def title(self) -> str:
        return (f"{self.cell.name} {self.arc.name} {self.arc.timing_type} {self.edge}_constraint, {self.netlist} "
                f"netlist, {self.corner.name}: related slew {self.rs * 1e12:g} ps, constrained slew "
                f"{self.cs * 1e12:g} ps, load {self.load * 1e15:g} fF")

    def progress(self, rule_a: bool = False):
        """A tqdm bar on stderr, advanced by the context after each step, over the point's transients as
        lucidflop.cost estimates them. It says the models are loading until the second step ends, because
        the history deck loads them for the first step and the probe deck again for the second."""
        from tqdm import tqdm

        from . import cost
        from .sweep import states

        solved = states.constraint_states(self.cell, self.arc.pin, self.kind, self.edge)
        table_id = (self.arc.pin, self.arc.related_pin, self.arc.timing_type, f"{self.edge}_constraint")
        total = cost.point_transients(cost.committed(self.netlist, self.corner.name), self.cell.name, table_id,
                                      self.rs * 1e9, self.cs * 1e9, [st.name for st in solved],
                                      sum(st.q_moves for st in solved) if rule_a else 0)
        bar = tqdm(total=total, desc=f"{self.cell.name} {self.arc.name} {self.kind} {self.edge}", unit="tran",
                   file=sys.stderr, leave=False, postfix="loading models")

        def step():
            if bar.n == 1:
                bar.set_postfix_str("", refresh=False)
            # an estimate that runs short grows with the run rather than pass 100%
            if bar.n >= bar.total:
                bar.total = bar.n + 1
            bar.update(1)

        self.ctx.on_step = step
        return bar


def _constraint_point(a: argparse.Namespace, kind: str) -> Point:
    """Resolve and check the command line's point; a missing extraction fails here, before any run."""
    from .liberty import read_cell_grids
    from .records import run_id
    from .sweep.context import Context

    cell = cells.get(a.cell)
    related, constrained = cells.parse_arc(a.arc)
    arc = cell.arc(related, constrained, kind)
    if cell.state_group not in ("ff", "latch", "statetable"):
        raise InputError(f"{cell.name} is a {cell.state_group} cell: it has no {kind} constraint")
    corner = kit.corner(a.corner)
    grids = read_cell_grids(kit.shipped_liberty(corner.name), cell.name)
    key = (arc.pin, arc.related_pin, arc.timing_type, f"{a.edge}_constraint")
    if key not in grids:
        raise InputError(f"the shipped library has no {key[3]} grid for {cell.name} {arc.name}")
    rel_index, con_index = grids[key]
    out = cell.outputs[0]
    dkey = next((k for kind_ in ("rising_edge", "combinational") for k in grids
                 if k[0] == out and k[2] == kind_ and k[3] == "cell_rise"), None)
    if dkey is None:
        raise InputError(f"the shipped library has no delay grid to {out} for {cell.name}")
    load_index = grids[dkey][1]
    rs = _in_range(quantity(a.related_slew, "time") if a.related_slew else rel_index[0] * 1e-9,
                   rel_index, 1e-9, "--related-slew", "ns")
    cs = _in_range(quantity(a.constrained_slew, "time") if a.constrained_slew else con_index[0] * 1e-9,
                   con_index, 1e-9, "--constrained-slew", "ns")
    load = _in_range(quantity(a.load, "cap") if a.load else load_index[0] * 1e-12, load_index, 1e-12,
                     "--load", "pF")
    ctx = Context(cell, corner, a.netlist)
    ctx.netlist
    inputs = {"cell": cell.name, "arc": arc.name, "timing_type": arc.timing_type, "edge": a.edge,
              "related_slew_s": rs, "constrained_slew_s": cs, "load_f": load, "netlist": a.netlist,
              "corner": corner.name, "netlist_sha256": kit.file_digest(ctx.netlist), **ctx.key_parts}
    return Point(kind, a.edge, a.netlist, cell, arc, corner, rs, cs, load, ctx, inputs, run_id(kind, inputs))


def _state_line(r) -> str:
    ref = r.reference
    group = r.state.group
    if group == "latch":
        what, solved = "d_q_ref_ps", "d_q_ps"
    elif group == "statetable":
        what, solved = "gclk_rise_ref_ps", "gclk_rise_ps"
    else:
        what, solved = "clk_q_ref_ps" if r.state.q_moves else "failing clk_q_ps", "clk_q_ps"
    at = f"   {solved} = {r.clk_q_s * 1e12:.1f}" if r.clk_q_s is not None else ""
    return (f"  {r.state.name:<8} {r.criterion:<10} {r.state.kind}_ps = {r.value_s * 1e12:8.1f}{at}   "
            f"{what} = {ref.clk_q_s * 1e12:.2f}   probes {r.probes} + {r.reference_probes} reference")


def _print_states(pt: Point, heading: str, point) -> None:
    print(pt.title())
    if pt.cell.ff:
        print(f"{heading}, each state of next_state {pt.cell.ff['next_state']}:")
    else:
        print(f"{heading}, after each level the cell held before its window opened:")
    for r in point.results:
        print(_state_line(r))


def _probe_rows(point) -> list[dict]:
    return [{"state": r.state.name, "offset_ps": row.offset_s * 1e12, "outcome": row.outcome,
             "clk_q_ps": None if row.clk_q_s is None else row.clk_q_s * 1e12,
             "d_q_ps": None if row.d_q_s is None else row.d_q_s * 1e12, "passed": row.passed}
            for r in point.results for row in r.rows]


def _state_figures(results) -> list[dict]:
    return [{"state": r.state.name, "criterion": r.criterion, "value_ps": r.value_s * 1e12,
             "reference_clk_q_ps": r.reference.clk_q_s * 1e12, "window_ps": r.reference.window_s * 1e12,
             "probes": r.probes, "reference_probes": r.reference_probes} for r in results]


def _left_out_note(pt: Point) -> str | None:
    """The note of a table that the library leaves out, read before the run so that a missing pending row
    fails before any transient."""
    from . import left_out

    return left_out.note(pt.cell, pt.netlist, pt.corner.name, pt.arc.pin, pt.arc.related_pin, pt.arc.timing_type)


def _pushout(cell) -> str:
    return {"latch": "D-Q", "statetable": "GCLK rise"}.get(cell.state_group, "clk-Q")


def _solve(pt: Point, session, cache, kind: str):
    """Every state of the point, a flop's by flop.solve_point, a latch's or clock gate's by its own sweep."""
    from .sweep import flop, level, states

    if pt.cell.ff:
        return flop.solve_point(pt.ctx, session, cache, pt.arc.pin, kind, pt.edge, pt.rs, pt.cs, pt.load)
    results = [level.search(pt.ctx, session, cache, flop.ProbeSpec(st, pt.rs, pt.cs, pt.load))
               for st in states.constraint_states(pt.cell, pt.arc.pin, kind, pt.edge)]
    return flop.PointResult(kind, pt.arc.pin, pt.edge, results)


def cmd_setup(a: argparse.Namespace) -> int:
    from .records import write_record
    from .spice import Cache
    from .sweep import flop

    pt = _constraint_point(a, "setup")
    cell, ctx, rid = pt.cell, pt.ctx, pt.rid
    pin = pt.arc.pin
    note = _left_out_note(pt)
    bar = pt.progress(rule_a=cell.ff is not None)
    with ctx.session(runs.folder(), "setup") as s:
        cache = Cache()
        point = _solve(pt, s, cache, "setup")
        b_runs = s.steps
        # rule A of a latch (the end of its D-Q plateau) is not built; a clock gate has none
        moving = [r for r in point.results if r.state.q_moves and cell.ff]
        rule_a = []
        for r in moving:
            spec = flop.ProbeSpec(r.state, pt.rs, pt.cs, pt.load)
            rule_a.append((r, flop.rule_a_search(ctx, s, cache, spec, r.value_s, r.reference)))
        a_runs = s.steps - b_runs
    bar.close()
    worst = point.worst

    _print_states(pt, f"setup by {cell.degrade_pct:g}% {_pushout(cell)} pushout (rule B)", point)
    print(f"setup_ps = {worst.value_s * 1e12:.1f}  (rule B, the larger over the states: {worst.state.name})")
    if cell.latch:
        print("setup by the end of the D-Q plateau (rule A for a latch): not built yet, see signoff/pending")
    elif cell.statetable:
        print("rule A: a clock gate has no D-Q, so only rule B applies")
    for r, ra in rule_a:
        print(f"setup by D-Q minimum (first paper's rule), {r.state.name}:   setup_ps = {ra.setup_s * 1e12:.1f}  "
              f"clk_q_ps = {ra.clk_q_s * 1e12:.1f}  d_q_ps = {ra.d_q_s * 1e12:.1f}")
    figures = {
        "setup_ps": worst.value_s * 1e12, "state": worst.state.name, "criterion": worst.criterion,
        "states": _state_figures(point.results),
        "rule_a": [{"state": r.state.name, "setup_ps": ra.setup_s * 1e12, "clk_q_ps": ra.clk_q_s * 1e12,
                    "d_q_ps": ra.d_q_s * 1e12, "points": ra.points} for r, ra in rule_a],
        "rule_b_transients_run": b_runs, "rule_a_transients_run": a_runs,
        "degrade_pct": cell.degrade_pct,
    }
    path = Path(a.record) if a.record else Path("build/records") / f"{rid}.json"
    write_record(path, "setup", rid, pt.inputs, figures, probes=_probe_rows(point))
    print(f"transients run: rule B {b_runs}, rule A {a_runs} (steps found in the cache are not run)")
    print(f"record: {path}  (run {rid})")
    if note:
        print(note)
    return 0


def cmd_hold(a: argparse.Namespace) -> int:
    from .records import write_record
    from .spice import Cache
    from .sweep import flop

    pt = _constraint_point(a, "hold")
    ctx, rid = pt.ctx, pt.rid
    note = _left_out_note(pt)
    bar = pt.progress()
    with ctx.session(runs.folder(), "hold") as s:
        point = _solve(pt, s, Cache(), "hold")
        ran = s.steps
    bar.close()
    worst = point.worst
    _print_states(pt, "hold", point)
    print(f"hold_ps = {worst.value_s * 1e12:.1f}  (the larger over the states: {worst.state.name}, {worst.criterion})")
    figures = {"hold_ps": worst.value_s * 1e12, "state": worst.state.name, "criterion": worst.criterion,
               "states": _state_figures(point.results), "transients_run": ran}
    path = Path(a.record) if a.record else Path("build/records") / f"{rid}.json"
    write_record(path, "hold", rid, pt.inputs, figures, probes=_probe_rows(point))
    print(f"transients run: {ran} (steps found in the cache are not run)")
    print(f"record: {path}  (run {rid})")
    if note:
        print(note)
    return 0


# -------------------------------------------------------------------------------------------- lib

def _print_decided(decided) -> None:
    from .build import DELAY_LIMIT_PCT
    from .sweep import pulse_grid
    from .sweep.table import LIMIT_PS

    for d in decided:
        name = d.cell["cell"]
        for arc, delays in d.arcs:
            for t, ch in delays.items():
                worst = (f"worst midpoint {ch.worst.pct:.3f}% from bilinear" if ch.worst else
                         "every measured point on the grid")
                print(f"  {name} {arc['related_pin']}->{arc['pin']} {t}: {len(ch.table.index_1)}x"
                      f"{len(ch.table.index_2)}, {worst}, {len(ch.misses)} past {DELAY_LIMIT_PCT:g}%")
        for tab, k in d.constraints:
            w = k.worst_midpoint_ps
            print(f"  {name} {tab['pin']} {tab['timing_type']} {tab['table']}: {len(k.index_1)}x{len(k.index_2)}, "
                  f"worst midpoint {'none' if w is None else f'{w:.3f} ps'} from bilinear, {len(k.misses)} past "
                  f"{LIMIT_PS:g} ps, {k.measured} points in {k.rounds} rounds")
        for tab, refined, _ in d.pulses:
            w = refined.worst
            bound = f"{pulse_grid.BOUND_PCT:g}% or {pulse_grid.BOUND_PS:g} ps"
            print(f"  {name} {tab['pin']} min_pulse_width {tab['table']}: {len(refined.index)} slew points, worst "
                  f"midpoint {'none' if w is None else f'{w.error_ps:.2f} ps'} from the line, {len(refined.misses)} "
                  f"past {bound}")
        for tid, n in d.unused.items():
            print(f"  {' '.join(tid)}: {n} measured points that today's refinement rule did not ask for")
        for p, cap in d.capacitance.items():
            print(f"  {name} {p}: rise_capacitance_ff = {cap['rise_f'] * 1e15:.4f}  "
                  f"fall_capacitance_ff = {cap['fall_f'] * 1e15:.4f}")


def _print_rerun(rows, chosen) -> None:
    for e, why in chosen:
        if e is None:
            print(f"  rule {why}: no record of the figures met it")
        else:
            print(f"  re-run {e} ({'in the sample list' if why == 'listed' else 'rule ' + why})")
    print(f"  {'point':76} {'figure':26} {'committed':>12} {'re-run':>12} {'move_ps':>8} probes")
    for r in rows:
        a = "-" if r.committed is None else f"{r.committed:.5f}"
        b = "-" if r.fresh is None else f"{r.fresh:.5f}"
        m = "-" if r.move_ps is None else f"{r.move_ps:.4f}"
        probes = "" if r.probes is None else f"{r.probes[0]} then {r.probes[1]}"
        print(f"  {r.point:76} {r.what + ' ' + r.unit:26} {a:>12} {b:>12} {m:>8} {probes:8} "
              f"{'ok' if r.ok else 'MOVED'}")


def cmd_lib(a: argparse.Namespace) -> int:
    from . import cost, figures, rerun
    from .build import build_library, write_from_figures
    from .spice import worker_count

    if (a.rerun or a.unseen_points or a.remeasure) and not a.from_figures:
        raise InputError("--rerun, --unseen-points and --remeasure work on committed figures: give --from-figures FILE")
    if sum(map(bool, (a.rerun, a.unseen_points, a.remeasure))) > 1:
        raise InputError("--rerun, --unseen-points and --remeasure are separate runs: give one")
    if a.from_figures and (a.netlist or a.corner or a.cells):
        raise InputError("--from-figures takes the netlist, corner and cells from the figures")
    if a.from_figures:
        fig = figures.read(Path(a.from_figures))
        out = Path(a.out) if a.out else Path(a.from_figures).parent
        if a.rerun:
            if not Path(a.rerun).is_file():
                raise InputError(f"--rerun {a.rerun}: no such file")
            fig, rows, chosen = rerun.rerun(fig, Path(a.rerun), workers=a.workers)
            _print_rerun(rows, chosen)
            rerun.check_rows(rows)
            note = figures.of(fig, "rerun")[-1]
            print(f"  {note['points']} points re-run, {len(rows)} figures, the largest move "
                  f"{note['worst_move_ps']:.4f} ps (at most {rerun.TOLERANCE_PS:g} ps)")
        if a.remeasure:
            from .build import BuildError, remeasure, remeasure_pins

            try:
                remeasure_pins(fig, a.remeasure)
            except BuildError as exc:
                raise InputError(str(exc)) from None
            fig = remeasure(fig, a.remeasure, workers=a.workers)
            print(f"  measured again: {', '.join(a.remeasure)}; run {fig['run_id']}")
        if a.unseen_points:
            from .checks import unseen

            points = unseen.solve_build_points(fig, workers=a.workers)
            fig = {**fig, "records": [r for r in fig["records"] if r["record"] != "unseen"] + points}
            print(f"  {len(points)} inside and last points of the unseen-point gate solved")
        path, decided = write_from_figures(fig, out)
        _print_decided(decided)
        how = ("with the sample's new values" if a.rerun else "with the gate's points solved" if a.unseen_points
               else "with those tables measured again" if a.remeasure else "no simulation")
        print(f"wrote {path} from {a.from_figures} (run {fig['run_id']}), {how}")
        return 0
    names = a.cells or ["sky130_fd_sc_hd__dfxtp_1"]
    netlist, corner = a.netlist or "extracted", a.corner or "tt_025C_1v80"
    for n in names:
        cells.get(n)
    out = Path(a.out) if a.out else Path("lib") / netlist

    # the cost first, flushed, so that a piped log shows it before the bars
    for line in cost.lines(cost.estimate(netlist, corner, names), corner, worker_count(a.workers)):
        print(line, flush=True)

    path, decided, fig = build_library(netlist, names, corner, out, workers=a.workers)
    _print_decided(decided)
    print(f"wrote {path} (run {fig['run_id']})")
    return 0


def _cpu_s() -> float:
    """CPU seconds of this process and its finished children (the pool's workers and their ngspice)."""
    import resource

    return sum(u.ru_utime + u.ru_stime for u in (resource.getrusage(resource.RUSAGE_SELF),
                                                 resource.getrusage(resource.RUSAGE_CHILDREN)))


def cmd_check_unseen(a: argparse.Namespace) -> int:
    from .checks import unseen
    from .records import run_id, write_record

    cpu0 = _cpu_s()
    res = unseen.run(a.netlist, a.corner, workers=a.workers)
    cpu_s = _cpu_s() - cpu0
    rows, limit, reruns = res.rows, res.limits.abs_ps, res.reruns
    verdicts = unseen.judge(rows, res.points)
    solved = [r for r in rows if r.source == "direct"]
    solves = sum(r.solves for r in solved) + sum(r.solves for r in reruns)
    probes = sum(r.probes for r in solved) + sum(r.probes for r in reruns)
    ran = sum(r.transients_run for r in solved) + sum(r.transients_run for r in reruns)
    by_point = {}
    for rule in res.limits.fractions:
        mine = [r for r in solved if r.point.rule == rule] + [r for r in reruns if r.point.rule == rule]
        if mine:
            by_point[rule] = {"state_solves": sum(r.solves for r in mine), "cpu_s": round(sum(r.cpu_s for r in mine), 1)}
    print(f"unseen points, {a.netlist} netlist, {a.corner}, library run {res.run_id}: |table - measured| within "
          f"{limit:g} ps (spec/gates.toml [constraints])")

    # fixed points: the first solved now, the inside and last as the build solved them
    print(f"{'table':52} {'point':6} {'related_ns':>10} {'constr_ns':>10} {'table_ps':>9} {'direct_ps':>9} "
          f"{'err_ps':>7}  state (source)")
    for r in rows:
        t, p = r.point.table, r.point
        print(f"{t.pin + ' ' + t.timing_type + ' ' + t.table:52} {p.rule:6} {p.related_ns:10.4f} "
              f"{p.constrained_ns:10.4f} {r.table_ps:9.3f} {r.direct_ps:9.3f} {r.error_ps:7.3f}  {r.state} ({r.source})")

    # the build's points solved again
    print(f"the build's points solved again, each state within {unseen.RERUN_PS:g} ps of its record:")
    for rr in reruns:
        t, p = rr.point.table, rr.point
        worst = "-" if rr.worst_ps is None else f"{rr.worst_ps:.4f} ps"
        print(f"  {t} {p.rule} ({p.related_ns:.4f}, {p.constrained_ns:.4f}) ns: largest move {worst}  "
              f"{'ok' if rr.ok else 'MOVED'}")
        for name, old, new in ([] if rr.ok else rr.moves):
            print(f"      {name}: record {old}, re-run {new}")

    # worst of each table
    for v in verdicts:
        f, w = v.fixed, v.figure
        print(f"{v.table}: {'PASS' if v.passed(limit) else 'FAIL'}")
        print(f"  worst fixed point   {f.point.rule:6} ({f.point.related_ns:.4f}, {f.point.constrained_ns:.4f}) ns: "
              f"table {f.table_ps:.3f} ps, {f.source} {f.direct_ps:.3f} ps, error {f.error_ps:.3f} ps, {f.state}")
        print(f"  worst figure point of {v.figure_points} off the grid ({w.related_ns:.4f}, {w.constrained_ns:.4f}) "
              f"ns: table {w.table_ps:.3f} ps, measured {w.measured_ps:.3f} ps, error {w.error_ps:.3f} ps, {w.state}")

    missed = unseen.misses(verdicts, limit)
    moved = [rr for rr in reruns if not rr.ok]
    inputs = {"netlist": a.netlist, "corner": a.corner, "library": res.run_id, "points": len(rows),
              "reruns": len(reruns)}
    rid = run_id("unseen", inputs)
    path = Path(a.record) if a.record else Path("build/records") / f"unseen-{a.netlist}.json"
    write_record(path, "check unseen", rid, inputs, {
        "state_solves": solves, "probes": probes, "transients_run": ran, "cpu_s": round(cpu_s, 1),
        "by_point": by_point, "tables": len(verdicts), "reruns": len(reruns), "reruns_moved": len(moved),
        "worst_ps": {str(v.table): round(v.fixed.error_ps, 4) for v in verdicts},
        "figure_points": {str(v.table): {
            "count": v.figure_points, "worst": {
                "related_ns": v.figure.related_ns, "constrained_ns": v.figure.constrained_ns,
                "table_ps": round(v.figure.table_ps, 4), "measured_ps": round(v.figure.measured_ps, 4),
                "error_ps": round(v.figure.error_ps, 4), "state": v.figure.state}} for v in verdicts},
        "missed": len(missed)})
    print(f"{solves} state solves, {probes} probes ({ran} run, {probes - ran} from the cache) in "
          f"{cpu_s / 60:.2f} CPU-min; record {path}")
    if missed or moved:
        print(f"FAIL: {len(missed)} table(s) past {limit:g} ps, {len(moved)} build point(s) moved past "
              f"{unseen.RERUN_PS:g} ps")
        return 1
    print(f"PASS: {len(verdicts)} tables within {limit:g} ps, {len(reruns)} build points repeated within "
          f"{unseen.RERUN_PS:g} ps")
    return 0


def cmd_check_start(a: argparse.Namespace) -> int:
    from .checks import start
    from .records import run_id, write_record

    pairs = tuple(p for p in start.PAIRS if a.netlist in (None, p.netlist))
    rows = start.run(pairs, workers=a.workers)
    print(f"probe start: each pair solved from its snapshot and from its whole history, limit "
          f"{start.LIMIT_PS:g} ps (Method, Probe start)")
    print(f"{'pair':64} {'snapshot_ps':>11} {'history_ps':>10} {'diff_ps':>7}  transients and CPU-s, model loads apart "
          f"(snapshot; history)")
    for r in rows:
        sn, hi = r.snapshot, r.history
        print(f"{str(r.pair):64} {r.snapshot_ps:11.3f} {r.history_ps:10.3f} {r.diff_ps:7.3f}  "
              f"{sn['probes']} ({sn['transients_run']} run) {sn['cpu_s']:.1f} s, its history "
              f"{sn['history_cpu_s']:.1f} s; {hi['probes']} ({hi['transients_run']} run) {hi['cpu_s']:.1f} s")
    missed = start.judge(rows)
    inputs = {"pairs": [str(r.pair) for r in rows], "limit_ps": start.LIMIT_PS}
    rid = run_id("start", inputs)
    path = Path(a.record) if a.record else Path("build/records") / "start.json"
    write_record(path, "check start", rid, inputs, {
        "rows": [{"pair": str(r.pair), "snapshot_ps": round(r.snapshot_ps, 4), "history_ps": round(r.history_ps, 4),
                  "diff_ps": round(r.diff_ps, 4), "snapshot": r.snapshot, "history": r.history} for r in rows],
        "missed": len(missed)})
    print(f"record {path}")
    if missed:
        print(f"FAIL: {len(missed)} pair(s) past {start.LIMIT_PS:g} ps")
        return 1
    print(f"PASS: {len(rows)} pairs within {start.LIMIT_PS:g} ps")
    return 0


def cmd_estimate(a: argparse.Namespace) -> int:
    from .checks import estimate

    records = [estimate.read_record(Path(p)) for p in a.records]
    tables, estimates = estimate.estimate(records)
    rules = estimate.rule_points()
    print(f"unseen-point gate on the six central cells of lucidflop/cells.toml, {len(rules)} points a table "
          f"({', '.join(rules)}; spec/gates.toml): the first solved on every table, the build's inside and "
          f"last points solved again on one setup and one hold table a cell, the rest read from the figures")
    print(f"  {'cell':28} {'tables':>6} {'states':>6}")
    for name in estimate.CENTRAL:
        ts = [t for t in tables if t.cell == name]
        print(f"  {name:28} {len(ts):6d} {sum(t.states for t in ts):6d}")
    print(f"  {len(tables)} tables, {sum(t.states for t in tables)} state solves for one point of each")
    for e in estimates:
        rates = ", ".join(f"{rule} {e.per_solve_s[rule]:.1f}" for rule in rules)
        how = "measured by rule point" if e.by_point else "the run's mean, the record has no CPU by rule point"
        print(f"  {e.netlist}: CPU-s a state solve {rates} ({how}; this run: {e.state_solves} solves in "
              f"{e.cpu_s / 60:.2f} CPU-min): {e.cpu_min:.1f} CPU-min at tt")
    missing = [n for n in kit.NETLISTS if n not in {e.netlist for e in estimates}]
    if missing:
        print(f"  both netlists: no record of the {', '.join(missing)} netlist, so no total")
    else:
        print(f"  both netlists: {sum(e.cpu_min for e in estimates):.1f} CPU-min at tt")
    print("path and mapping cells (build step 4) in the sample re-run, the first and last point of each "
          "timing group's delay grid:")
    for share in estimate.step4_share(Path(a.sample), Path.cwd()):
        print(f"  {share.netlist}: {share.sampled_points} points sampled ({share.sampled_transients} transients); "
              f"the other {share.rest_points} such points would add {share.rest_transients} transients")
    return 0


def cmd_pending(a: argparse.Namespace) -> int:
    from . import pending

    rows = pending.check(Path(a.path)) if a.check else pending.read(Path(a.path))
    print(Path(a.path).read_text(), end="")
    print(f"{len(rows)} rows; {'no accuracy gate among them' if a.check else 'not checked for gates'}")
    return 0


def cmd_cells(a: argparse.Namespace) -> int:
    for name, c in cells.load().items():
        arcs = ", ".join(f"{x.name} {x.timing_type}{'' if x.status == 'built' else ' (planned)'}" for x in c.arcs)
        print(f"{name:28} {c.state_group:13} {c.status:8} {arcs}")
    return 0


def cmd_check_mapping(a: argparse.Namespace) -> int:
    from .sta import mapping

    for path, what in ((a.lib, "--lib"), (a.design, "--design")):
        if not Path(path).is_file():
            raise InputError(f"{what} {path}: no such file")
    top = a.top or Path(a.design).stem
    result = mapping.run(Path(a.lib), Path(a.design), top)
    print(f"{top} ({a.design}) mapped by Yosys onto {a.lib}")
    print(f"{'library cell':32} {'count':>5}")
    for name, count in sorted(result.cells.items()):
        print(f"{name:32} {count:5d}")
    for name, count in result.glue.items():
        print(f"{name:32} {count:5d} (internal)")
    area = " of the library cells alone" if result.glue else ""
    print(f"area {result.area} um^2{area} (Yosys stat with the Liberty's cell areas)")
    print(f"{'register':32} library cell")
    for bits, name in result.registers:
        print(f"{bits:32} {name}")
    for bits, cell_type in result.gaps:
        print(f"{bits:32} none ({cell_type} left)")
    if result.gaps:
        named = ", ".join(f"{bits} ({cell_type})" for bits, cell_type in result.gaps)
        print(f"known gap: the library holds no cell with a latch group, so latch {named} stays unmapped")
    if result.glue:
        named = ", ".join(f"{name} x{count}" for name, count in result.glue.items())
        print(f"known gap: the library holds no combinational cell, so abc does not run and the glue logic "
              f"stays as internal cells: {named}")
    if not result.gaps and not result.glue:
        print("no internal cell left")
    return 0


def cmd_check_sta(a: argparse.Namespace) -> int:
    from .sta import timing

    result = timing.run(Path(a.lib), Path(a.design), Path(a.sdc), a.top)
    print(f"{a.top} ({a.design}, {a.sdc}) timed by OpenSTA on {a.lib} alone")
    print("worst setup path (report_checks -path_delay min_max, its max path):")
    print(result.setup.text)
    print(f"worst hold slack {result.hold_slack:.3f} ({result.hold.start} to {result.hold.end})")
    for name in result.outside:
        print(f"{name}: not in lucidflop/cells.toml, so no arc of it is compared")
    if result.problems:
        print(f"OpenSTA warning and error lines ({len(result.problems)}):")
        for line in result.problems:
            print(f"  {line}")
    if result.missing:
        print(f"catalogue arcs of the design's cells that {a.lib} does not cover:")
        for line in result.missing:
            print(f"  {line}")
    if not result.passed:
        print(f"FAIL: {len(result.problems)} OpenSTA warning or error line(s), {len(result.missing)} missing arc(s)")
        return 1
    compared = len(result.cells) - len(result.outside)
    print(f"PASS: no OpenSTA warning, every catalogue arc of the design's {compared} cells in the library")
    return 0


def cmd_check_complete(a: argparse.Namespace) -> int:
    from .checks import complete

    if not Path(a.libs).is_dir():
        raise InputError(f"--libs {a.libs}: no such folder")
    verdicts = complete.run(Path(a.libs), Path(a.pending))
    for v in verdicts:
        print("\n".join(complete.lines(v, Path(a.pending))))
    gaps = sum(len(v.gaps) for v in verdicts)
    if gaps:
        print(f"FAIL: {gaps} arc(s) or pin capacitance(s) of built cells neither written nor listed")
        return 1
    print(f"PASS: every arc and input pin capacitance of the built cells is written or listed in {a.pending}")
    return 0


class _Parser(argparse.ArgumentParser):
    """Bad options give one line and exit code 2, as other bad input does (`-h` shows the usage)."""

    def error(self, message: str):
        self.exit(2, f"{self.prog}: {message}\n")


def parser() -> argparse.ArgumentParser:
    from .sta import mapping, timing

    p = _Parser(prog="lucidflop", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="verb", required=True)
    for verb, fn, text in (("setup", cmd_setup, "setup by both rules at one point, with the offset sweep"),
                           ("hold", cmd_hold, "hold at one point, over both starting states of Q")):
        s = sub.add_parser(verb, help=text)
        s.add_argument("cell")
        s.add_argument("--arc", required=True, help="RELATED:CONSTRAINED, e.g. CLK:D")
        s.add_argument("--edge", required=True, choices=["rise", "fall"], help="the constrained pin's transition")
        s.add_argument("--related-slew", help="e.g. 0.05ns (default: the grid's first point)")
        s.add_argument("--constrained-slew", help="e.g. 0.05ns (default: the grid's first point)")
        s.add_argument("--load", help="output load, e.g. 2fF (default: the delay grid's first point)")
        s.add_argument("--netlist", default="extracted", choices=list(kit.NETLISTS))
        s.add_argument("--corner", default="tt_025C_1v80")
        s.add_argument("--record", help="JSON record path (default build/records/RUN.json)")
        s.set_defaults(fn=fn)
    lb = sub.add_parser("lib", help="characterise cells and write Liberty")
    lb.add_argument("--netlist", choices=list(kit.NETLISTS), help="default extracted")
    lb.add_argument("--corner", help="default tt_025C_1v80")
    lb.add_argument("--cells", nargs="+", help="default sky130_fd_sc_hd__dfxtp_1")
    lb.add_argument("--out", help="output folder (default lib/NETLIST)")
    lb.add_argument("--workers", type=int, help="pool size (default: $LUCIDFLOP_WORKERS or the cores)")
    lb.add_argument("--from-figures", help="write the Liberty from this figures JSON, no simulation")
    lb.add_argument("--rerun", help="with --from-figures: solve this sample's points again first "
                                    "(tests/cases/sample.toml)")
    lb.add_argument("--remeasure", nargs="+", metavar="TABLES",
                    help="with --from-figures: measure again with today's code min_pulse_width (every such table) "
                         "or CELL:PIN (the pin's constraint tables and their unseen-gate points)")
    lb.add_argument("--unseen-points", action="store_true",
                    help="with --from-figures: solve the unseen-point gate's inside and last points of every "
                         "table, as a build does, and put them in the figures")
    lb.set_defaults(fn=cmd_lib)
    pd = sub.add_parser("pending", help="print signoff/pending; --check fails on a row that names a gate")
    pd.add_argument("--path", default="signoff/pending")
    pd.add_argument("--check", action="store_true")
    pd.set_defaults(fn=cmd_pending)
    c = sub.add_parser("cells", help="list the catalogue")
    c.set_defaults(fn=cmd_cells)
    ck = sub.add_parser("check", help="gates that outside tools run on a written library")
    checks = ck.add_subparsers(dest="check", required=True)
    mp = checks.add_parser("mapping", help="Yosys maps a small design onto the library; no internal cell may stay "
                                           "but a latch while the library holds no latch cell and the glue "
                                           "logic while it holds no gate")
    mp.add_argument("--lib", required=True, help="the Liberty file")
    mp.add_argument("--design", default=str(mapping.DESIGN))
    mp.add_argument("--top", help="the top module (default: the design file's stem)")
    mp.set_defaults(fn=cmd_check_mapping)
    ts = checks.add_parser("sta", help="OpenSTA times a design on the library read alone; a warning, or a "
                                       "catalogue arc of a cell in the design that the library lacks, fails")
    ts.add_argument("--lib", required=True, help="the Liberty file")
    ts.add_argument("--design", default=str(timing.DESIGN))
    ts.add_argument("--sdc", default=str(timing.SDC))
    ts.add_argument("--top", default=timing.TOP)
    ts.set_defaults(fn=cmd_check_sta)
    co = checks.add_parser("complete", help="every arc and input pin capacitance of a built cell is written in "
                                            "each library under lib/ or listed in signoff/pending")
    co.add_argument("--libs", default="lib", help="the folder of the plain/ and extracted/ libraries")
    co.add_argument("--pending", default="signoff/pending")
    co.set_defaults(fn=cmd_check_complete)
    un = checks.add_parser("unseen", help="constraint tables against direct searches at fixed points by rule "
                                         "and against every off-grid point of the figures")
    un.add_argument("--netlist", required=True, choices=list(kit.NETLISTS))
    un.add_argument("--corner", default="tt_025C_1v80")
    un.add_argument("--workers", type=int, help="pool size (default: $LUCIDFLOP_WORKERS or the cores)")
    un.add_argument("--record", help="JSON record path (default build/records/unseen-NETLIST.json)")
    un.set_defaults(fn=cmd_check_unseen)
    st = checks.add_parser("start", help="fixed pairs solved from the snapshot and from the whole history")
    st.add_argument("--netlist", choices=list(kit.NETLISTS), help="default both")
    st.add_argument("--workers", type=int, help="pool size (default: $LUCIDFLOP_WORKERS or the cores)")
    st.add_argument("--record", help="JSON record path (default build/records/start.json)")
    st.set_defaults(fn=cmd_check_start)
    es = sub.add_parser("estimate", help="CPU of the unseen-point gate for every table of the six central cells")
    es.add_argument("records", nargs="+", help="records of check unseen (build/records/unseen-*.json)")
    es.add_argument("--sample", default="tests/cases/sample.toml", help="the re-run's sample")
    es.set_defaults(fn=cmd_estimate)
    return p


# ------------------------------------------------------------------------------------------- main

# Arguments that name an input file, and how a message names each
_INPUT_FILES = (("from_figures", "--from-figures"), ("rerun", "--rerun"), ("lib", "--lib"),
                ("design", "--design"), ("records", "record"), ("path", "--path"), ("sdc", "--sdc"),
                ("pending", "--pending"))


def _check_inputs(a: argparse.Namespace) -> None:
    for name, what in _INPUT_FILES:
        value = getattr(a, name, None)
        for path in value if isinstance(value, list) else [value] if value else []:
            try:
                with open(path, "rb"):
                    pass
            except OSError as exc:
                raise InputError(f"{what} {path}: {exc.strerror or exc}") from None


def _bad_input(e: LucidflopError) -> bool:
    from .spice.pool import JobError, WorkersError

    kinds = (InputError, cells.CatalogueError, kit.KitError, WorkersError)
    return isinstance(e, kinds) or (isinstance(e, JobError) and isinstance(e.__cause__, kinds))


def _message(e: BaseException) -> str:
    """The error's own text: the errors of the kit name their cause in it, so a chained one is not shown."""
    if isinstance(e, OSError) and e.filename is not None:
        return f"{e.filename}: {e.strerror}"
    return str(e)


def _on_interrupt(signum, frame) -> None:
    # Later interrupts are ignored: the first one's clean-up must end every ngspice and worker.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    raise KeyboardInterrupt


def _close_bars() -> None:
    """Close the progress bars that an error left open, so that its line stands on a line of its own."""
    tqdm = sys.modules.get("tqdm")
    if tqdm is not None:
        for bar in list(getattr(tqdm.tqdm, "_instances", ())):
            bar.close()


def main(argv: list[str] | None = None) -> int:
    a = parser().parse_args(argv)
    runs.begin(a.verb if a.verb != "check" else f"check-{a.check}")
    handler = None
    if threading.current_thread() is threading.main_thread():
        handler = signal.signal(signal.SIGINT, _on_interrupt)
    keep = False
    try:
        _check_inputs(a)
        return a.fn(a)
    except KeyboardInterrupt:
        session = sys.modules.get("lucidflop.spice.session")  # loaded by every command that runs ngspice
        if session is not None:
            session.stop_all()
        _close_bars()
        print("lucidflop: interrupted", file=sys.stderr)
        return 130
    except (LucidflopError, OSError) as e:
        text = _message(e)
        _close_bars()
        print(f"lucidflop: {text}", file=sys.stderr)
        if isinstance(e, LucidflopError) and _bad_input(e):
            return 2
        keep = runs.named_in(text)
        return 1
    except BaseException:
        keep = True  # a bug's traceback follows, and the run folder stays for it
        raise
    finally:
        runs.end(keep)
        if handler is not None:
            signal.signal(signal.SIGINT, handler)


if __name__ == "__main__":
    sys.exit(main())
