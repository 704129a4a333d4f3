"""`lucidflop lib`: characterise the built cells on one netlist at one corner and write their Liberty.

measure_library runs ngspice and returns the figures, a record for each measured point. These are the
CLK->Q points of the dense delay grid, each input pin's capacitance, and every point of the setup and
hold refinement with each state's value and the start of each search. write_from_figures decides every
grid again from those records with today's rules and writes the Liberty with no simulation. `lucidflop
lib --from-figures FILE` calls it alone, and the JSON beside each Liberty is that very file (design
review T4 and T9).
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import __version__, cells, figures, kit
from .errors import LucidflopError
from .measure import MeasureError
from .liberty import FF, Cell, Latch, Library, PgPin, Pin, Statetable, Table, TestCell, TestPin, Timing, read_cell_grids, read_header
from .liberty import read_lef_size, render_library
from .records import atomic_write_all, run_id
from .spice import Cache, Pool, kept_session, ngspice_version, run_jobs, sources_digest, worker_count
from .sweep import capacitance, comb, flop, grid, level, pulse, pulse_grid, states, table, waves
from .sweep.context import PACKAGE, Context

ARC_TABLES = {**flop.ARC_TABLES, **level.ARC_TABLES}
DELAY_TABLES = flop.ARC_TABLES["rising_edge"]
DELAY_LIMIT_PCT = 2.0
# every dense point off a written delay or slew grid, against bilinear
DELAY_BOUND_PCT = pulse_grid.BOUND_PCT
DELAY_BOUND_PS = pulse_grid.BOUND_PS
# constraint timing types and the constrained pin's transitions they hold
CONSTRAINT_TYPES = {"setup_rising": ("rise", "fall"), "hold_rising": ("rise", "fall"),
                    "setup_falling": ("rise", "fall"), "hold_falling": ("rise", "fall"),
                    "recovery_rising": ("rise",), "removal_rising": ("rise",)}
LEVEL_GROUPS = level.GROUPS
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
PULSE_VARIABLES = ("related_pin_transition",)
NS, PF, PS = 1e-9, 1e-12, 1e-12


class BuildError(LucidflopError):
    """A cell that can't be built by this code, a grid that the shipped library lacks, or figures that
    can't be written."""


def code_digest() -> str:
    return sources_digest(sorted(PACKAGE.rglob("*.py")) + sorted(PACKAGE.rglob("*.sp")) + [PACKAGE / "cells.toml"])


def probe_start() -> dict:
    """How every constraint probe starts: from a snapshot taken this long after its state's capture."""
    return {"start": "snapshot", "state_age_s": waves.QUIET_S}


def library_name(netlist_kind: str, corner: str) -> str:
    return f"lucidflop_{netlist_kind}_{corner}"


# ----------------------------------------------------------------------------------- pool jobs

@dataclass(frozen=True)
class Job:
    kind: str  # 'delay' | 'cap' | 'column'
    cell: str
    netlist_kind: str
    corner: str
    root: str
    items: tuple  # delay: (timing_type, ((slew_s, load_f), ...)); cap: (pin,); snapshots: (load_f, keys);
    # column: see run_job


def _context(job: Job) -> Context:
    return Context(cells.get(job.cell), kit.corner(job.corner), job.netlist_kind, Path(job.root))


def run_job(job: Job, run_dir: Path):
    ctx = _context(job)
    cache = Cache.of_project(Path(job.root))
    # one model load a worker for the whole run (spice.pool.kept_session)
    s = kept_session((ctx.tran_deck(), str(run_dir)), lambda: ctx.session(run_dir, f"lib_{job.netlist_kind}"))
    if job.kind == "delay":
        timing_type, points, related_pin, pin, sense = job.items
        if ctx.cell.state_group == "combinational":
            group = comb_group(ctx.cell, pin, related_pin, sense)
            return [with_retries(ctx, lambda: comb.arc_point(ctx, s, cache, group, slew, load)) for slew, load in points]
        if ctx.cell.state_group in LEVEL_GROUPS:
            return [with_retries(ctx, lambda: level.arc_point(ctx, s, cache, timing_type, related_pin, slew, load))
                    for slew, load in points]
        return [with_retries(ctx, lambda: flop.arc_point(ctx, s, cache, timing_type, slew, load))
                for slew, load in points]
    if job.kind == "cap":
        def cap():
            pc = capacitance.pin_capacitance(ctx, s, cache, job.items[0])
            return {"pin": pc.pin, "rise_f": pc.rise_f, "fall_f": pc.fall_f,
                    "per_state": [[st, r, f] for st, r, f in pc.per_state]}
        return with_retries(ctx, cap)
    if job.kind == "pulse":
        kinds, slew_s, load_f = job.items
        return with_retries(ctx, lambda: pulse_point(ctx, s, cache, kinds, slew_s, load_f))
    if job.kind == "snapshots":
        load_f, keys = job.items
        return table.take_snapshots(ctx, s, cache, [table.TableKey(*k) for k in keys], load_f)
    if job.kind == "column":
        pin, kind, edge, related_s, ys, load_f, ref_y, known, rows, full = job.items
        return table.solve_column(ctx, s, cache, table.TableKey(pin, kind, edge), related_s, list(ys), load_f,
                                  ref_y, list(known), list(rows), full=full)
    raise BuildError(f"unknown job kind {job.kind}")


def comb_group(c: cells.Cell, pin: str, related_pin: str, sense: str) -> comb.Group:
    found = [g for g in comb.groups(c, pin, related_pin) if g.sense == sense]
    if len(found) != 1:
        raise BuildError(f"{c.name} {related_pin}->{pin} has no {sense} side state in its function")
    return found[0]


def delay_groups(c: cells.Cell, arcs: list[cells.Arc]) -> list[tuple[cells.Arc, str | None]]:
    """(arc, sense) of every delay timing group: a combinational cell's arc gives one group a sense its
    function allows, which must agree with the catalogue's timing_sense (non_unate for two); a flop's,
    latch's or clock gate's arc is one group (sense None: the catalogue's)."""
    if c.state_group != "combinational":
        return [(a, None) for a in arcs]
    out = []
    for a in arcs:
        gs = comb.groups(c, a.pin, a.related_pin)
        if comb.catalogue_sense(gs) != a.timing_sense:
            raise BuildError(f"{c.name} {a.name}: cells.toml says {a.timing_sense}, its function gives "
                             f"{', '.join(g.sense for g in gs)}")
        out += [(a, g.sense) for g in gs]
    return out


def with_retries(ctx: Context, measure) -> dict:
    """measure()'s figures, with the ladder's changes that its steps needed where there were any."""
    before = len(ctx.retries)
    out = measure()
    return {**out, "retries": ctx.retries[before:]} if len(ctx.retries) > before else out


def _advance(runs: dict, asked: dict, got: dict) -> dict:
    """Each refinement generator sent its round's values; those that asked again, with what they ask."""
    out = {}
    for key in asked:
        try:
            out[key] = runs[key].send(got[key])
        except StopIteration:
            pass
    return out


def _chunks(items: list, n: int) -> list[list]:
    """n interleaved chunks (neighbouring grid points cost alike, so each chunk gets a fair share)."""
    n = max(1, min(n, len(items)))
    return [items[k::n] for k in range(n)]


# ------------------------------------------------------------------------------------ one cell

def delay_grid(cell: cells.Cell, arc: cells.Arc, shipped: Path) -> tuple[list[float], list[float]]:
    grids = read_cell_grids(shipped, cell.name)
    found = set()
    for t in ARC_TABLES[arc.timing_type]:
        key = (arc.pin, arc.related_pin, arc.timing_type, t)
        if key not in grids:
            raise BuildError(f"the shipped library has no {t} grid for {cell.name} {arc.name}")
        i1, i2 = grids[key]
        found.add((tuple(i1), tuple(i2)))
    if len(found) != 1:
        raise BuildError(f"{cell.name} {arc.name}: the shipped tables use {len(found)} different grids")
    i1, i2 = found.pop()
    return list(i1), list(i2)


def constraint_keys(c: cells.Cell) -> list[tuple[cells.Arc, table.TableKey]]:
    """(arc, table) of every built constraint table the catalogue gives the cell."""
    out = []
    for a in c.arcs:
        if a.timing_type in CONSTRAINT_TYPES and a.status == "built":
            kind = a.timing_type.split("_")[0]
            out += [(a, table.TableKey(a.pin, kind, edge)) for edge in CONSTRAINT_TYPES[a.timing_type]]
    return out


def _measure_delays(c: cells.Cell, netlist_kind: str, corner_name: str, root: Path, pool: Pool,
                    arcs: list[cells.Arc], shipped: Path) -> list[dict]:
    """A record for each arc and each point of its dense delay grid, and each input's capacitance."""
    jobs, slots = [], []
    groups = delay_groups(c, arcs)
    for arc, sense in groups:
        x_ns, y_pf = delay_grid(c, arc, shipped)
        points = [(s, l) for s in grid.dense_axis(x_ns) for l in grid.dense_axis(y_pf)]
        for ch in _chunks(points, pool.workers):
            jobs.append(Job("delay", c.name, netlist_kind, corner_name, str(root),
                            (arc.timing_type, tuple((s * NS, l * PF) for s, l in ch), arc.related_pin, arc.pin,
                             sense)))
            slots.append(((arc, sense), ch))
    caps = [Job("cap", c.name, netlist_kind, corner_name, str(root), (p,)) for p in c.inputs]
    results = run_jobs(run_job, jobs + caps, desc=f"{c.name} {netlist_kind} delays", pool=pool)
    out = []
    for arc, sense in groups:
        x_ns, y_pf = delay_grid(c, arc, shipped)
        measured = {pt: r for (a, ch), res in zip(slots, results) if a == (arc, sense) for pt, r in zip(ch, res)}
        # a combinational group's records carry its sense, since a non-unate arc has two
        arc_id = {"cell": c.name, "pin": arc.pin, "related_pin": arc.related_pin,
                  **({} if sense is None else {"timing_sense": sense})}
        out.append({"record": "delay_arc", **arc_id, "timing_type": arc.timing_type,
                    "timing_sense": arc.timing_sense if sense is None else sense, "index_1_ns": x_ns,
                    "index_2_pf": y_pf})
        out += [delay_record(arc_id, s, l, measured[(s, l)])
                for s in grid.dense_axis(x_ns) for l in grid.dense_axis(y_pf)]
    got = {r["pin"]: r for r in results[len(jobs):]}
    out += [{"record": "capacitance", "cell": c.name, "pin": p, "rise_f": got[p]["rise_f"],
             "fall_f": got[p]["fall_f"], "per_side_state": got[p]["per_state"],
             **({"retries": got[p]["retries"]} if "retries" in got[p] else {})} for p in c.inputs]
    return out


def delay_record(arc_id: dict, related_ns: float, load_pf: float, measured: dict) -> dict:
    """The figures of one delay point: each table the arc measured, in ns; where the cell has more than
    one data path (flop.delay_point), each path's own figures and the path that set each table."""
    tables = sorted(k[:-2] for k in measured if k.endswith("_s"))
    rec = {"record": "delay", **arc_id, "related_ns": related_ns, "load_pf": load_pf,
           **{f"{t}_ns": measured[f"{t}_s"] / NS for t in tables}}
    if measured.get("retries"):
        rec["retries"] = measured["retries"]
    if "side_states" in measured:
        rec["slowest"] = dict(sorted(measured["slowest"].items()))
        rec["side_states"] = {name: {f"{k[:-2]}_ns": v / NS for k, v in sorted(fig.items()) if k.endswith("_s")}
                              for name, fig in sorted(measured["side_states"].items())}
    return rec


def _measure_constraints(c: cells.Cell, netlist_kind: str, corner_name: str, root: Path, pool: Pool,
                         shipped: Path, load_pf: float, pins: set[str] | None = None) -> tuple[list[dict], dict[str, list]]:
    """Every setup_rising and hold_rising table of the cell, their refinement rounds run together, and
    the ladder's changes that the states' histories needed.

    At the shipped index points every state is searched in full, so that the figures hold each state's
    own value where the CI sample solves them again (design review T10)."""
    grids = read_cell_grids(shipped, c.name)
    keys = [(a, k) for a, k in constraint_keys(c) if pins is None or k.pin in pins]
    runs, asked, records, refs, shipped_at = {}, {}, {}, {}, {}
    for arc, key in keys:
        g = (arc.pin, arc.related_pin, arc.timing_type, key.table)
        if g not in grids or grids[g][1] is None:
            raise BuildError(f"the shipped library has no two-axis {key.table} grid for {c.name} {arc.name} "
                             f"{arc.timing_type}")
        i1, i2 = grids[g]
        shipped_at[key] = (list(i1), list(i2))
        runs[key] = table.refine_rounds(list(i1), list(i2), limit_ps=table.LIMIT_PS)
        asked[key] = next(runs[key])
        records[key], refs[key] = {}, {}
    every = tuple((key.pin, key.kind, key.edge) for _, key in keys)
    histories = run_jobs(run_job, [Job("snapshots", c.name, netlist_kind, corner_name, str(root),
                                       (load_pf * PF, every))], desc=f"{c.name} {netlist_kind} snapshots", pool=pool)
    while asked:
        jobs, slots = [], []
        for key, pts in asked.items():
            i1, i2 = shipped_at[key]
            by_x: dict[float, list[float]] = {}
            for x, y in pts:
                by_x.setdefault(x, []).append(y)
            for x, ys in sorted(by_x.items(), reverse=True):  # slow columns (long ramps) first
                ys = sorted(ys)
                known = tuple(r for (kx, _), r in sorted(records[key].items()) if kx == x)
                xs = sorted({kx for kx, _ in records[key]})
                lo, hi = [k for k in xs if k < x], [k for k in xs if k > x]
                near = {lo[-1]} if lo else set()
                near |= {hi[0]} if hi else set()
                rows = tuple(r for (kx, _), r in sorted(records[key].items()) if kx in near)
                full = tuple(y * NS for y in ys if x in i1 and y in i2)
                items = (key.pin, key.kind, key.edge, x * NS, tuple(y * NS for y in ys), load_pf * PF,
                         i2[0] * NS, known, rows, full)
                jobs.append(Job("column", c.name, netlist_kind, corner_name, str(root), items))
                slots.append((key, x, ys))
        results = run_jobs(run_job, jobs, desc=f"{c.name} {netlist_kind} constraints", pool=pool)
        got: dict[table.TableKey, dict] = {key: {} for key in asked}
        for (key, x, ys), res in zip(slots, results):
            if res["references"]:
                refs[key][(x, shipped_at[key][1][0])] = res["references"]
            for y, at_y in res["point_references"]:  # a latch's, at each point's own D slew
                refs[key][(x, y)] = at_y
            for y, r in zip(ys, res["points"]):  # the job solves its points in increasing y
                r["related_ns"], r["constrained_ns"] = x, y  # the grid's own numbers, not x * NS / NS
                records[key][(x, y)] = r
                got[key][(x, y)] = (r["value_ps"], r["state"])
        asked = _advance(runs, asked, got)
    out = []
    for arc, key in keys:
        i1, i2 = shipped_at[key]
        tid = {"cell": c.name, "pin": key.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
               "table": key.table}
        out.append({"record": "constraint_table", **tid, "kind": key.kind, "edge": key.edge, "load_pf": load_pf,
                    "index_1_ns": i1, "index_2_ns": i2})
        for x, y in sorted(refs[key]):
            for state, r in sorted(refs[key][(x, y)].items()):
                out.append(reference_record(tid, x, y, state, r))
        out += [{"record": "constraint", **tid, **records[key][p]} for p in sorted(records[key])]
    return out, histories[0]


# pulse kinds of each min_pulse_width table: a clock's pulse capturing either D, a clear's low pulse
PULSE_TABLES = {("clock", "rise_constraint"): ("clk_high", "clk_high_q_fall"),
                ("clock", "fall_constraint"): ("clk_low", "clk_low_q_fall"),
                ("clear", "fall_constraint"): ("clear_low",)}


# a latch's enable is pulsed high, a clock gate's clock low (the tables the shipped library gives them)
LEVEL_PULSE_TABLES = {"latch": ("rise_constraint", ("clk_high", "clk_high_q_fall")),
                      "statetable": ("fall_constraint", ("clk_low", "clk_low_gclk_low"))}


def pulse_keys(c: cells.Cell) -> list[tuple[cells.Arc, str, tuple[str, ...]]]:
    """(arc, table, pulse kinds) of every built min_pulse_width table; the table takes the widest kind."""
    out = []
    for a in c.arcs:
        if a.timing_type != "min_pulse_width" or a.status != "built":
            continue
        if c.state_group in LEVEL_PULSE_TABLES:
            out.append((a, *LEVEL_PULSE_TABLES[c.state_group]))
            continue
        if c.pins.get(a.pin) == "clock":
            role = "clock"
        elif a.pin == states.clear_pin(c):
            role = "clear"
        else:
            raise BuildError(f"{c.name}: no pulse kind measures min_pulse_width of {a.pin}")
        out += [(a, table, kinds) for (r, table), kinds in PULSE_TABLES.items() if r == role]
    return out


def pulse_figures(r: pulse.PulseResult) -> dict:
    return {"value_ps": r.value_s / PS, "ramp_limited": r.ramp_limited, "w_min_ps": r.w_min_s / PS,
            "fail_ps": None if r.fail_width_s is None else r.fail_width_s / PS,
            "clk_q_ref_ps": None if r.clk_q_ref_s is None else r.clk_q_ref_s / PS, "probes": r.probes}


def pulse_point(ctx: Context, session, cache, kinds: tuple[str, ...], slew_s: float, load_f: float) -> dict:
    """Every kind of one min_pulse_width point, and the widest, which the table takes."""
    each = {k: pulse_figures(pulse.min_pulse_width(ctx, session, cache, k, slew_s, load_f)) for k in kinds}
    worst = max(kinds, key=lambda k: each[k]["value_ps"])
    return {"value_ps": each[worst]["value_ps"], "kind": worst, "ramp_limited": each[worst]["ramp_limited"],
            "probes": sum(e["probes"] for e in each.values()), "kinds": each}


def pulse_record_width(r: dict) -> pulse_grid.Width:
    """The table's width of a pulse point and its floor, the widest kind's two ramps back to back."""
    try:
        return pulse_grid.Width(float(r["value_ps"]), float(r["kinds"][r["kind"]]["w_min_ps"]),
                                bool(r["ramp_limited"]))
    except (KeyError, TypeError, ValueError) as exc:
        raise BuildError(f"a pulse record at {r.get('related_ns')} ns lacks its width, kind or floor: {exc!r}") from exc


def _measure_pulses(c: cells.Cell, netlist_kind: str, corner_name: str, root: Path, pool: Pool,
                    shipped: Path, load_pf: float) -> list[dict]:
    return measure_pulse_tables([(c, load_pf)], netlist_kind, corner_name, root, pool, shipped)


def measure_pulse_tables(cell_loads: list[tuple[cells.Cell, float]], netlist_kind: str, corner_name: str, root: Path,
                         pool: Pool, shipped: Path) -> list[dict]:
    """A pulse_table record of every min_pulse_width table of the cells and a pulse record of each slew
    point its rounds measured (pulse_grid.rounds), the tables' rounds run together."""
    tabs, runs, asked, measured, kinds_of = [], {}, {}, {}, {}
    for c, load_pf in cell_loads:
        grids = read_cell_grids(shipped, c.name)
        for arc, table_name, kinds in pulse_keys(c):
            g = (arc.pin, arc.related_pin, arc.timing_type, table_name)
            if g not in grids or grids[g][1] is not None:
                raise BuildError(f"the shipped library has no one-axis {table_name} grid of {c.name} {arc.pin} "
                                 "min_pulse_width")
            tid = {"cell": c.name, "pin": arc.pin, "related_pin": arc.related_pin,
                   "timing_type": arc.timing_type, "table": table_name}
            tabs.append({"record": "pulse_table", **tid, "kinds": list(kinds), "load_pf": load_pf,
                         "index_1_ns": list(grids[g][0])})
            key = tuple(tid.values())
            runs[key] = pulse_grid.rounds(list(grids[g][0]))
            asked[key] = next(runs[key])
            measured[key], kinds_of[key] = {}, (kinds, load_pf)
    while asked:
        jobs, slots = [], []
        for key, xs in asked.items():
            kinds, load_pf = kinds_of[key]
            for x in xs:
                jobs.append(Job("pulse", key[0], netlist_kind, corner_name, str(root),
                                (kinds, x * NS, load_pf * PF)))
                slots.append((key, x))
        names = sorted({key[0].rsplit("__", 1)[-1] for key in asked})
        results = run_jobs(run_job, jobs, desc=f"{' '.join(names)} {netlist_kind} pulse widths", pool=pool)
        got: dict[tuple, dict] = {key: {} for key in asked}
        for (key, x), r in zip(slots, results):
            measured[key][x] = r
            got[key][x] = pulse_record_width(r)
        asked = _advance(runs, asked, got)
    out = list(tabs)
    for tab in tabs:
        key = figures.table_id(tab)
        out += [{"record": "pulse", **dict(zip(("cell", "pin", "related_pin", "timing_type", "table"), key)),
                 "related_ns": x, **measured[key][x]} for x in sorted(measured[key])]
    return out


def reference_record(tid: dict, related_ns: float, constrained_ns: float, state: str, r: dict) -> dict:
    return {"record": "reference", **tid, "related_ns": related_ns, "constrained_ns": constrained_ns,
            "state": state, **r}


def measure_cell(name: str, netlist_kind: str, corner_name: str, root: Path, pool: Pool) -> list[dict]:
    c = cells.get(name)
    if c.status != "built" or c.state_group not in ("ff", "combinational", *LEVEL_GROUPS):
        raise BuildError(f"{name} is not built yet (build step {c.step}); see signoff/pending")
    ctx = Context(c, kit.corner(corner_name), netlist_kind, root)
    ctx.netlist  # a missing extraction fails here, in the parent, with its one line
    shipped = kit.shipped_liberty(corner_name)
    arcs = [a for a in c.delay_arcs() if a.status == "built"]
    known = level.ARC_TABLES if c.state_group in (*LEVEL_GROUPS, "combinational") else flop.ARC_TABLES
    unknown = [a.name for a in arcs if a.timing_type not in known]
    if not arcs or unknown or (c.state_group == "ff" and arcs[0].timing_type != "rising_edge"):
        raise BuildError(f"{name}: this build writes a flop's rising_edge arc first and then clear arcs, and a "
                         f"latch's or clock gate's {', '.join(level.ARC_TABLES)} arcs; the catalogue has "
                         f"{[a.timing_type for a in arcs]}")
    delays = _measure_delays(c, netlist_kind, corner_name, root, pool, arcs, shipped)
    load_pf = delays[0]["index_2_pf"][0]  # constraints drive the first delay arc's first load index
    constraints, history_retries = (_measure_constraints(c, netlist_kind, corner_name, root, pool, shipped, load_pf)
                                    if constraint_keys(c) else ([], {}))
    constraints += _measure_pulses(c, netlist_kind, corner_name, root, pool, shipped, load_pf)
    w_um, h_um = read_lef_size(kit.lef(), name)
    netlist = (str(ctx.netlist.relative_to(root)) if ctx.netlist.is_relative_to(root) else
               f"$PDK_ROOT/{ctx.netlist.relative_to(kit.pdk_root())}")
    cell = {"record": "cell", "cell": name, "area_um2": round(w_um * h_um, 6), "netlist": netlist,
            "netlist_sha256": kit.file_digest(ctx.netlist)}
    if history_retries:
        cell["history_retries"] = history_retries
    return [cell] + delays + constraints


# --------------------------------------------------------------------------------- the library

def measure_library(netlist_kind: str, cell_names: list[str], corner_name: str, root: Path | None = None,
                    workers: int | None = None) -> dict:
    """Run every measurement and return the figures that write_from_figures writes."""
    root = (root or Path.cwd()).resolve()
    corner = kit.corner(corner_name)
    if netlist_kind not in kit.NETLISTS:
        raise BuildError(f"--netlist {netlist_kind}: plain or extracted")
    code = code_digest()  # of the code that measures, taken before the first step
    with Pool(worker_count(workers)) as pool:  # one model load a worker for the whole build
        records = [r for name in cell_names for r in measure_cell(name, netlist_kind, corner_name, root, pool)]
    inputs = {
        "netlist": netlist_kind, "cells": cell_names, "corner": corner_name,
        "kit_fingerprint": kit.fingerprint(corner.section),
        "netlists_sha256": {r["cell"]: r["netlist_sha256"] for r in records if r["record"] == "cell"},
        "code_sha256": code,
        "ngspice": ngspice_version(),
        "probe_start": probe_start(),
    }
    return {"format": figures.FORMAT, "generator": f"lucidflop {__version__}", "run_id": run_id("lib", inputs),
            "library": library_name(netlist_kind, corner_name), "inputs": inputs, "records": records}


REMEASURE_PULSES = "min_pulse_width"


def remeasure_pins(fig: dict, what: list[str]) -> dict[str, set[str]]:
    """The constraint pins of each cell that --remeasure names; a name it can't take raises."""
    in_fig = set(figures.cells_of(fig))
    pins: dict[str, set[str]] = {}
    for w in what:
        if w == REMEASURE_PULSES:
            continue
        cell, _, pin = w.partition(":")
        if cell not in in_fig or not pin:
            raise BuildError(f"--remeasure {w}: give {REMEASURE_PULSES} or CELL:PIN of a cell in the figures")
        if not any(k.pin == pin for _, k in constraint_keys(cells.get(cell))):
            raise BuildError(f"--remeasure {w}: {cell} has no constraint table of {pin}")
        pins.setdefault(cell, set()).add(pin)
    return pins


def remeasure(fig: dict, what: list[str], root: Path | None = None, workers: int | None = None) -> dict:
    """The figures with some tables measured afresh by today's code: min_pulse_width (every such table)
    or CELL:PIN (every constraint table of the pin, with the unseen gate's build points). The other
    records stay; the inputs name what was measured again and with which code, and the run id follows."""
    from .checks import unseen

    root = (root or Path.cwd()).resolve()
    inputs = fig["inputs"]
    netlist_kind, corner_name = inputs["netlist"], inputs["corner"]
    shipped = kit.shipped_liberty(corner_name)
    pins = remeasure_pins(fig, what)
    code = code_digest()
    records = list(fig["records"])
    with Pool(worker_count(workers)) as pool:
        if REMEASURE_PULSES in what:
            loads = {}
            for r in figures.of(fig, "pulse_table"):
                loads.setdefault(r["cell"], r["load_pf"])
            fresh = measure_pulse_tables([(cells.get(n), v) for n, v in loads.items()], netlist_kind, corner_name,
                                         root, pool, shipped)
            records = [r for r in records if r["record"] not in ("pulse_table", "pulse")] + fresh
        for cell, chosen in pins.items():
            c = cells.get(cell)
            load_pf = next(r["load_pf"] for r in figures.of(fig, "constraint_table", cell))
            fresh, retries = _measure_constraints(c, netlist_kind, corner_name, root, pool, shipped, load_pf, chosen)
            mine = {"constraint_table", "constraint", "reference", "unseen"}
            records = [r for r in records if not (r["record"] in mine and r["cell"] == cell and r["pin"] in chosen)]
            records += fresh
            for r in records:
                if r["record"] == "cell" and r["cell"] == cell:
                    kept = {k: v for k, v in r.get("history_retries", {}).items() if k.split(" ")[1] not in chosen}
                    kept.update(retries)
                    r.pop("history_retries", None)
                    if kept:
                        r["history_retries"] = kept
    out = {**fig, "records": records}
    if pins:
        tables = {(cell, pin) for cell, chosen in pins.items() for pin in chosen}
        points = unseen.solve_build_points(out, root, workers=workers, tables=tables)
        out["records"] = records + points
    inputs = {**inputs, "remeasured": [*inputs.get("remeasured", []),
                                       {"tables": list(what), "code_sha256": code, "ngspice": ngspice_version(),
                                        "probe_start": probe_start()}]}
    return {**out, "run_id": run_id("lib", inputs), "inputs": inputs}


# ------------------------------------------------------------------------ grids decided again

@dataclass
class Decided:
    """One cell's tables as today's rules choose them from its figures."""

    cell: dict
    arcs: list[tuple[dict, dict[str, grid.Chosen]]]  # (delay_arc record, its tables by name), clock arc first
    capacitance: dict[str, dict]
    constraints: list[tuple[dict, table.Refined]]  # (constraint_table record, refinement)
    # (pulse_table, its slew points decided again, the records of the written points)
    pulses: list[tuple[dict, pulse_grid.Refined, list[dict]]] = field(default_factory=list)
    unused: dict[tuple, int] = field(default_factory=dict)  # measured points today's rule did not ask for


def _one(rs: list[dict], what: str) -> dict:
    if len(rs) != 1:
        raise BuildError(f"figures hold {len(rs)} {what} records, one expected")
    return rs[0]


def _delays(fig: dict, name: str, arc: dict) -> dict[str, grid.Chosen]:
    dx, dy = grid.dense_axis(arc["index_1_ns"]), grid.dense_axis(arc["index_2_pf"])
    at = {(r["related_ns"], r["load_pf"]): r for r in figures.of(fig, "delay", name)
          if (r["pin"], r["related_pin"], r.get("timing_sense", arc["timing_sense"]))
          == (arc["pin"], arc["related_pin"], arc["timing_sense"])}
    lacking = [(s, l) for s in dx for l in dy if (s, l) not in at]
    if lacking or len(at) != len(dx) * len(dy):
        raise BuildError(f"{name} {arc['related_pin']}->{arc['pin']}: the figures' delay points are not the dense "
                         f"grid of the shipped index (lacking {lacking[:3]}, {len(at)} records for "
                         f"{len(dx) * len(dy)} points)")
    out = {}
    for t in sorted(ARC_TABLES[arc["timing_type"]]):  # the order the writer's templates were first written in
        dense = np.array([[at[(s, l)][f"{t}_ns"] for l in dy] for s in dx])
        out[t] = grid.choose(dense, dx, dy, limit_pct=DELAY_LIMIT_PCT)
        past = grid.past_bound(dense, dx, dy, out[t].table, DELAY_BOUND_PCT, DELAY_BOUND_PS * PS / NS)
        if past:
            m = past[0]
            raise BuildError(f"{name} {arc['related_pin']}->{arc['pin']} {arc['timing_sense']} {t}: {len(past)} "
                             f"measured points miss bilinear by more than {DELAY_BOUND_PCT:g}% or "
                             f"{DELAY_BOUND_PS:g} ps, the worst at ({m.x:g} ns, {m.y:g} pF) "
                             f"{m.interpolated * NS / PS:.2f} ps against {m.measured * NS / PS:.2f} ps "
                             f"({m.pct:.2f}%)")
    return out


def _constraint(fig: dict, tab: dict) -> tuple[table.Refined, int]:
    tid = figures.table_id(tab)
    values = {(r["related_ns"], r["constrained_ns"]): (r["value_ps"], r["state"])
              for r in figures.of(fig, "constraint") if figures.table_id(r) == tid}
    asked: set = set()

    def lookup(points):
        lacking = [p for p in points if p not in values]
        if lacking:
            raise BuildError(
                f"{' '.join(tid)}: today's refinement rule asks for the point {lacking[0]} ns, which the "
                f"figures lack ({len(lacking)} such points); the grid rule has changed: rebuild with make lib")
        asked.update(points)
        return {p: values[p] for p in points}

    # the rule is read at each call, so that a changed rule shows in the written grid
    refined = table.refine(tab["index_1_ns"], tab["index_2_ns"], lookup, limit_ps=table.LIMIT_PS,
                           max_points=table.MAX_POINTS, limit_past_ps=table.LIMIT_PAST_PS,
                           full_points=table.FULL_POINTS)
    return refined, len(set(values) - asked)


def _pulse_points(fig: dict, tab: dict) -> tuple[pulse_grid.Refined, list[dict]]:
    """A min_pulse_width table's slew points decided again from its pulse records, and the records of
    the written points in index order."""
    tid = figures.table_id(tab)
    at = {r["related_ns"]: r for r in figures.of(fig, "pulse") if figures.table_id(r) == tid}

    def lookup(xs):
        lacking = [x for x in xs if x not in at]
        if lacking:
            raise BuildError(f"{' '.join(tid)}: today's slew rule asks for the point {lacking[0]} ns, which the "
                             f"figures lack; the rule has changed: rebuild with make lib")
        return {x: pulse_record_width(at[x]) for x in xs}

    try:
        refined = pulse_grid.refine(list(tab["index_1_ns"]), lookup)
    except MeasureError as exc:
        raise BuildError(f"{' '.join(tid)}: {exc}") from exc
    return refined, [at[x] for x in refined.index]


def decide(fig: dict) -> list[Decided]:
    out = []
    for c in figures.of(fig, "cell"):
        name = c["cell"]
        arcs = figures.of(fig, "delay_arc", name)
        flop_cell = cells.get(name).state_group == "ff"
        if not arcs or (flop_cell and arcs[0]["timing_type"] != "rising_edge"):
            raise BuildError(f"figures of {name} hold no clock arc first among {len(arcs)} delay_arc records")
        caps = {r["pin"]: r for r in figures.of(fig, "capacitance", name)}
        cons, unused = [], {}
        for tab in figures.of(fig, "constraint_table", name):
            refined, n = _constraint(fig, tab)
            cons.append((tab, refined))
            if n:
                unused[figures.table_id(tab)] = n
        out.append(Decided(c, [(arc, _delays(fig, name, arc)) for arc in arcs], caps, cons, unused=unused,
                           pulses=[(tab, *_pulse_points(fig, tab)) for tab in figures.of(fig, "pulse_table", name)]))
    return out


# ---------------------------------------------------------------------------------- the Liberty

def _added(points_1: list, points_2: list) -> list[str]:
    """'index_N + [points]' for each axis that gained points."""
    return [f"index_{n} + {pts}" for n, pts in ((1, points_1), (2, points_2)) if pts]


def _comments(fig: dict, decided: list[Decided]) -> list[str]:
    inputs = fig["inputs"]
    corner = kit.corner(inputs["corner"])
    name, netlist_kind = fig["library"], inputs["netlist"]
    out = [
        f"{name}: generated by lucidflop {__version__}, run {fig['run_id']}; regenerate it with the command below rather than editing it.",
        f"Command: lucidflop lib --netlist {netlist_kind} --corner {inputs['corner']} --cells {' '.join(inputs['cells'])}",
        f"Kit sky130A, models libs.tech/combined/sky130.lib.spice section {corner.section} "
        f"(fingerprint {inputs['kit_fingerprint'][:16]}), {inputs['ngspice']}, {corner.vdd} V, {corner.temp_c:g} C.",
        "Every number is measured by lucidflop's own ngspice runs; the shipped header gives the units, "
        "thresholds, slew derate, operating conditions and index points only.",
        "Driver: a straight ramp whose 20-80% time is the index slew. Delays from the related pin's 50% "
        "to Q's last 50% crossing; transitions 20-80%.",
        f"The figures it is written from are in {name}.json beside it: `lucidflop lib --from-figures` "
        "decides each grid again from them and writes this file with no simulation.",
    ]
    for d in decided:
        b = d.cell
        out.append(f"{b['cell']}: netlist {b['netlist']} (sha256 {b['netlist_sha256'][:16]}).")
        catalogue = cells.get(b["cell"])
        for arc, delays in d.arcs:
            lead = "" if (arc["timing_type"], catalogue.state_group) == ("rising_edge", "ff") else \
                f"{arc['related_pin']}->{arc['pin']} " + (f"{arc['timing_sense']} " if catalogue.state_group ==
                                                          "combinational" else "")
            for t in ARC_TABLES[arc["timing_type"]]:
                ch = delays[t]
                added = _added(ch.added_1, ch.added_2)
                worst = f"worst midpoint {round(ch.worst.pct, 3)}% from bilinear" if ch.worst else \
                    "every measured point on the grid"
                out.append(
                    f"  {lead}{t}: shipped points{', added ' + '; '.join(added) if added else ''}; {worst}"
                    + (f"; {len(ch.misses)} midpoints still past {DELAY_LIMIT_PCT}% (axes full)" if ch.misses else "")
                )
        paths = [states.path_name(*pt) for pt in states.data_paths(catalogue)] if catalogue.ff else []
        if len(paths) > 1:
            out.append(f"  CLK->Q: each table's figure at each point is the slowest of the data paths "
                       f"{', '.join(paths)} (side levels held, the named pin toggling).")
        if catalogue.test_cell:
            out.append("  test_cell: the cell with its scan enable low, scan pins by signal_type.")
        for tab, k in d.constraints:
            why = catalogue.left_out(netlist_kind, tab["pin"], tab["related_pin"], tab["timing_type"])
            if why:
                out.append(f"  {tab['pin']} {tab['timing_type']} {tab['table']}: measured, left out of this "
                           f"library: {why}")
                continue
            added = _added([round(x, 6) for x in k.added_1], [round(x, 6) for x in k.added_2])
            worst = k.worst_midpoint_ps
            unchecked = len(k.unchecked_1) + len(k.unchecked_2)
            out.append(
                f"  {tab['pin']} {tab['timing_type']} {tab['table']}: {len(k.index_1)}x{len(k.index_2)}, shipped "
                f"points{', added ' + '; '.join(added) if added else ''}; worst measured off-grid point "
                f"{'none' if worst is None else f'{worst:.3f} ps'} from bilinear"
                + (f"; {len(k.misses)} measured points past {table.LIMIT_PS:g} ps" if k.misses else "")
                + (f"; {len(k.state_centres)} centres of cells with two states measured" if k.state_centres else "")
                + (f"; the midpoints of the {unchecked} intervals made by the last splits are not measured "
                   "(the axis was full)" if unchecked else "")
            )
        if d.constraints and catalogue.state_group in LEVEL_GROUPS:
            out.append(
                f"  Constraints: {catalogue.outputs[0]} loaded by {d.constraints[0][0]['load_pf']:g} pF; each point "
                "solved after each level the cell held before its window opened, the larger written; "
                + ("D-Q within 10% of D-Q with GATE open and the new value held for a setup, Q within 10% of its "
                   "rail for a hold" if catalogue.latch else
                   f"GCLK a full-swing pulse whose rise is within 10% of its reference, or low within 10% of the "
                   f"rail throughout, with CLK high {level.CLK_HIGH_S * 1e9:g} ns past its rise ramp")
                + "; each bracket closed to 0.1 ps. An interval is "
                f"split where a measured point misses by more than {table.LIMIT_PS:g} ps, from "
                f"{table.FULL_POINTS} points an axis by more than {table.LIMIT_PAST_PS:g} ps, at most "
                f"{table.MAX_POINTS}.")
        elif d.constraints:
            out.append(
                f"  Constraints: Q loaded by {d.constraints[0][0]['load_pf']:g} pF; each point solved in every "
                "state of next_state and the larger written; 10% clk-Q pushout for a state whose Q toggles, Q "
                "within 10% of its rail for one whose Q stays; each bracket closed to 0.1 ps. An interval is "
                f"split where a measured point misses by more than {table.LIMIT_PS:g} ps, from "
                f"{table.FULL_POINTS} points an axis by more than {table.LIMIT_PAST_PS:g} ps, at most "
                f"{table.MAX_POINTS}.")
        for tab, refined, points in d.pulses:
            why = catalogue.left_out(netlist_kind, tab["pin"], tab["related_pin"], tab["timing_type"])
            worst = refined.worst
            measured = (f"{len(refined.index)} slew points"
                        + (f", added {[round(x, 6) for x in refined.added]}" if refined.added else "")
                        + ("" if worst is None else f"; worst measured off-grid point {worst.error_ps:.2f} ps at "
                           f"{worst.x:g} ns from the straight line (bound {pulse_grid.bound_ps(worst.measured):.2f} ps)")
                + "".join(f"; need meets the ramps' floor between {a:g} and {b:g} ns (span {share:.2f} of the bound)"
                          for a, b, share in refined.bends))
            if why:
                out.append(f"  {tab['pin']} min_pulse_width {tab['table']}: {measured}; left out of this library: {why}")
                continue
            limited = [f"{r['related_ns']:g}" for r in points if r["ramp_limited"]]
            out.append(
                f"  {tab['pin']} min_pulse_width {tab['table']}: each point the narrowest pulse that "
                + ("passes either D to Q with at most 10% GATE->Q pushout and holds it, the wider of the two"
                   if catalogue.latch else
                   "lets the latch take either GATE level, a 1 with GCLK's rise at most 10% past its wide pulse's "
                   "and a 0 with GCLK low from CLK's fall on, the wider of the two" if catalogue.statetable else
                   "still captures either D with at most 10% clk-Q pushout, the wider of the two"
                   if tab["kinds"] != ["clear_low"] else "clears Q within 10% of its rail")
                + f", bisected to 0.1 ps; {measured}"
                + (f"; at {', '.join(limited)} ns the two ramps back to back already pass" if limited else ""))
        missing = ("" if d.pulses else "min_pulse_width, ") + "leakage_power, internal_power."
        out.append(f"  Not in this file yet: {missing}")
    return out


def _cell_from_figures(d: Decided, netlist_kind: str) -> Cell:
    c = cells.get(d.cell["cell"])
    delay_timings: dict[str, list[Timing]] = {}
    for arc, delays in d.arcs:
        delay_timings.setdefault(arc["pin"], []).append(Timing(
            related_pin=arc["related_pin"], timing_type=arc["timing_type"], timing_sense=arc["timing_sense"],
            tables={t: ch.table for t, ch in delays.items()},
            variables=("input_net_transition", "total_output_net_capacitance")))
    constraint_timings: dict[str, list[Timing]] = {}
    grouped: dict[tuple[str, str, str], dict[str, Table]] = {}
    for tab, k in d.constraints:
        if c.left_out(netlist_kind, tab["pin"], tab["related_pin"], tab["timing_type"]):
            continue
        t = Table(index_1=k.index_1, index_2=k.index_2, values=[[v * PS / NS for v in row] for row in k.values])
        grouped.setdefault((tab["pin"], tab["related_pin"], tab["timing_type"]), {})[tab["table"]] = t
    for tab, refined, _ in d.pulses:
        if c.left_out(netlist_kind, tab["pin"], tab["related_pin"], tab["timing_type"]):
            continue
        if refined.open_bends or refined.misses:
            if refined.open_bends:
                a, b, share = refined.open_bends[0]
                why = f"the need meets the ramps' floor between {a:g} and {b:g} ns, a span of {share:.2f} of the bound"
            else:
                m = max(refined.misses, key=lambda k: k.error_ps)
                why = (f"{m.error_ps:.2f} ps from a measured point at {m.x:g} ns, past "
                       f"{pulse_grid.bound_ps(m.measured):.2f} ps")
            raise BuildError(f"{c.name} {tab['pin']} min_pulse_width {tab['table']}: {why}, with {len(refined.index)} "
                             "slew points; leave it out in cells.toml and list it in signoff/pending")
        t = Table(index_1=refined.index, index_2=None, values=[v * PS / NS for v in refined.values])
        grouped.setdefault((tab["pin"], tab["related_pin"], tab["timing_type"]), {})[tab["table"]] = t
    level_cell = c.state_group in LEVEL_GROUPS
    for (pin, related, ttype), tabs in grouped.items():
        pulse_width = ttype == "min_pulse_width"
        constraint_timings.setdefault(pin, []).append(
            Timing(related_pin=related, timing_type=ttype, timing_sense=None, tables=tabs,
                   variables=PULSE_VARIABLES if pulse_width else CONSTRAINT_VARIABLES,
                   related_output_pin=c.outputs[0] if pulse_width and level_cell else None))
    gate = c.clock_gating_integrated_cell is not None
    pins = []
    for p, role in c.pins.items():
        if role == "output":
            continue
        if p not in d.capacitance:
            raise BuildError(f"{c.name}: the figures hold no capacitance of {p}")
        cap = d.capacitance[p]
        pins.append(Pin(name=p, direction="input", clock=role in ("clock", "gate"),
                        capacitance=0.5 * (cap["rise_f"] + cap["fall_f"]) / PF,
                        rise_capacitance=cap["rise_f"] / PF, fall_capacitance=cap["fall_f"] / PF,
                        timings=constraint_timings.get(p, []),
                        clock_gate_clock_pin=gate and role == "clock", clock_gate_enable_pin=gate and role == "enable"))
    for p in c.outputs:
        if c.statetable:  # the clock gate's output is a state_function of its internal node
            pins.append(Pin(name=p, direction="output", state_function=c.functions[p], clock_gate_out_pin=gate,
                            timings=delay_timings.get(p, [])))
        else:
            pins.append(Pin(name=p, direction="output", function=c.functions[p], timings=delay_timings.get(p, [])))
    groups: dict = {}
    if c.ff:
        groups["ff"] = FF(iq=c.ff["iq"], iqn=c.ff["iqn"], clocked_on=c.ff["clocked_on"],
                          next_state=c.ff["next_state"], clear=c.ff.get("clear"), preset=c.ff.get("preset"))
    elif c.latch:
        groups["latch"] = Latch(iq=c.latch["iq"], iqn=c.latch["iqn"], enable=c.latch["enable"],
                                data_in=c.latch["data_in"])
    elif c.statetable:
        internal = c.statetable["internal"]
        groups["statetable"] = Statetable(c.statetable["inputs"], internal,
                                          [row.strip() for row in c.statetable["table"].split(",")])
        groups["clock_gating_integrated_cell"] = c.clock_gating_integrated_cell
        pins.append(Pin(name=internal, direction="internal", internal_node=internal))
    return Cell(name=c.name, area=d.cell["area_um2"], pg_pins=[PgPin(**p) for p in c.pg_pins], pins=pins,
                test_cell=test_cell(c) if c.test_cell else None, **groups)


SCAN_SIGNALS = {"scan_in": "test_scan_in", "scan_enable": "test_scan_enable", "output": "test_scan_out"}


def test_cell(c: cells.Cell) -> TestCell:
    """The cell with scan off (its next_state with every scan_enable pin low is its first data path's
    pin: D for sdfxtp_1), and its scan pins named by signal_type."""
    pin, side = states.data_paths(c)[0]
    scan_enable = [p for p, r in c.pins.items() if r == "scan_enable"]
    if not scan_enable or any(dict(side).get(p, True) for p in scan_enable):
        raise BuildError(f"{c.name}: a test_cell needs a scan_enable pin held low on the data path {pin}")
    ff = FF(iq=c.ff["iq"], iqn=c.ff["iqn"], clocked_on=c.ff["clocked_on"], next_state=pin,
            clear=c.ff.get("clear"), preset=c.ff.get("preset"))
    pins = [TestPin(name=p, direction="output" if r == "output" else "input", function=c.functions.get(p),
                    signal_type=SCAN_SIGNALS.get(r)) for p, r in sorted(c.pins.items())]
    return TestCell(ff=ff, pins=pins)


def write_from_figures(fig: dict, out_dir: Path) -> tuple[Path, list[Decided]]:
    """The Liberty of the figures, each grid decided again, and the figures beside it; no simulation."""
    figures.check(fig)
    try:
        decided = decide(fig)
        header = read_header(kit.shipped_liberty(fig["inputs"]["corner"]))
        netlist_kind = fig["inputs"]["netlist"]
        lib = Library(name=fig["library"], header=header, cells=[_cell_from_figures(d, netlist_kind) for d in decided],
                      comments=_comments(fig, decided))
    except (KeyError, TypeError, ValueError) as exc:
        raise BuildError(f"figures lack or garble {exc!s}") from exc
    out_dir = Path(out_dir)
    path = out_dir / f"{fig['library']}.lib"
    # the Liberty and its figures land together or not at all
    atomic_write_all([(path, render_library(lib)), (out_dir / f"{fig['library']}.json", figures.text(fig))])
    return path, decided


def build_library(netlist_kind: str, cell_names: list[str], corner_name: str, out_dir: Path,
                  root: Path | None = None, workers: int | None = None) -> tuple[Path, list[Decided], dict]:
    from .checks import unseen

    fig = measure_library(netlist_kind, cell_names, corner_name, root, workers)
    # the unseen-point gate's inside and last points, solved once here and read by every CI run
    fig["records"] += unseen.solve_build_points(fig, root, workers=workers)
    path, decided = write_from_figures(fig, out_dir)
    return path, decided, fig
