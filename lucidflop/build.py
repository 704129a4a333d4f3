"""`lucidflop lib`: characterise the built cells on one netlist at one corner and write their Liberty.

Two halves. measure_library runs ngspice and returns the figures: for each flop the CLK->Q tables
(measured on the dense grid, the written grid chosen by sweep.grid), each input pin's capacitance, and
the setup_rising and hold_rising tables (sweep.table). write_from_figures turns the figures into the
Liberty with no simulation; `lucidflop lib --from-figures FILE` calls it alone, and the JSON written
beside each Liberty is that very file (architecture section 4; design review T4).
"""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import __version__, cells, kit
from .errors import LucidflopError
from .liberty import FF, Cell, Library, PgPin, Pin, Table, Timing, read_cell_grids, read_header
from .liberty import read_lef_size, write_library
from .records import atomic_write, run_id
from .spice import Cache, Pool, kept_session, ngspice_version, run_jobs, sources_digest, worker_count
from .sweep import capacitance, flop, grid, table
from .sweep.context import PACKAGE, Context

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_LIMIT_PCT = 2.0
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
NS, PF, PS = 1e-9, 1e-12, 1e-12
FIGURES_FORMAT = 1


class BuildError(LucidflopError):
    """A cell that can't be built by this code, a grid that the shipped library lacks, or figures that
    can't be written."""


def code_digest() -> str:
    return sources_digest(sorted(PACKAGE.rglob("*.py")) + sorted(PACKAGE.rglob("*.sp")) + [PACKAGE / "cells.toml"])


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
    items: tuple  # delay: ((slew_s, load_f), ...); cap: (pin,); column: see _column_job


def _context(job: Job) -> Context:
    return Context(cells.get(job.cell), kit.corner(job.corner), job.netlist_kind, Path(job.root))


def run_job(job: Job, run_dir: Path):
    ctx = _context(job)
    cache = Cache.of_project(Path(job.root))
    # one model load a worker for the whole run (spice.pool.kept_session)
    s = kept_session((ctx.tran_deck(), str(run_dir)), lambda: ctx.session(run_dir, f"lib_{job.netlist_kind}"))
    if job.kind == "delay":
        return [flop.delay_point(ctx, s, cache, slew, load) for slew, load in job.items]
    if job.kind == "cap":
        pc = capacitance.pin_capacitance(ctx, s, cache, job.items[0])
        return {"pin": pc.pin, "rise_f": pc.rise_f, "fall_f": pc.fall_f,
                "per_state": [[st, r, f] for st, r, f in pc.per_state]}
    if job.kind == "column":
        pin, kind, edge, related_s, ys, load_f, ref_y, known, rows = job.items
        return table.solve_column(ctx, s, cache, table.TableKey(pin, kind, edge), related_s, list(ys), load_f,
                                  ref_y, list(known), list(rows))
    raise BuildError(f"unknown job kind {job.kind}")


def _chunks(items: list, n: int) -> list[list]:
    """n interleaved chunks (neighbouring grid points cost alike, so each chunk gets a fair share)."""
    n = max(1, min(n, len(items)))
    return [items[k::n] for k in range(n)]


# ------------------------------------------------------------------------------------ one cell

def delay_grid(cell: cells.Cell, arc: cells.Arc, shipped: Path) -> tuple[list[float], list[float]]:
    grids = read_cell_grids(shipped, cell.name)
    found = set()
    for t in DELAY_TABLES:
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
    """(arc, table) of every setup_rising and hold_rising table the catalogue gives the cell."""
    out = []
    for a in c.arcs:
        if a.timing_type in CONSTRAINT_TYPES:
            kind = a.timing_type.split("_")[0]
            out += [(a, table.TableKey(a.pin, kind, edge)) for edge in ("rise", "fall")]
    return out


def _measure_delays(c: cells.Cell, netlist_kind: str, corner_name: str, root: Path, pool: Pool,
                    arc: cells.Arc, shipped: Path) -> tuple[dict, dict]:
    x_ns, y_pf = delay_grid(c, arc, shipped)
    dx, dy = grid.dense_axis(x_ns), grid.dense_axis(y_pf)
    points = [(s * NS, l * PF) for s in dx for l in dy]
    chunks = _chunks(points, pool.workers)
    jobs = [Job("delay", c.name, netlist_kind, corner_name, str(root), tuple(ch)) for ch in chunks]
    jobs += [Job("cap", c.name, netlist_kind, corner_name, str(root), (p,)) for p in c.inputs]
    results = run_jobs(run_job, jobs, desc=f"{c.name} {netlist_kind} delays", pool=pool)
    measured = {}
    for ch, res in zip(chunks, results[: len(chunks)]):
        for pt, r in zip(ch, res):
            measured[pt] = r
    caps = {r["pin"]: r for r in results[len(chunks):]}
    delay = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
             "timing_sense": arc.timing_sense, "dense_index_1_ns": dx, "dense_index_2_pf": dy, "tables": {}}
    for t in DELAY_TABLES:
        dense = np.array([[measured[(s * NS, l * PF)][f"{t}_s"] / NS for l in dy] for s in dx])
        ch = grid.choose(dense, dx, dy, limit_pct=DELAY_LIMIT_PCT)
        delay["tables"][t] = {
            "dense_values_ns": dense.tolist(),
            "index_1_ns": ch.table.index_1, "index_2_pf": ch.table.index_2, "values_ns": ch.table.values,
            "added_index_1_ns": ch.added_1, "added_index_2_pf": ch.added_2,
            "midpoints_over_limit": [[m.x, m.y, round(m.pct, 3)] for m in ch.misses],
            "worst_midpoint_pct": round(ch.worst.pct, 3) if ch.worst else None,
        }
    capf = {p: {"rise": caps[p]["rise_f"], "fall": caps[p]["fall_f"], "per_side_state": caps[p]["per_state"]}
            for p in c.inputs}
    return delay, capf


def _measure_constraints(c: cells.Cell, netlist_kind: str, corner_name: str, root: Path, pool: Pool,
                         shipped: Path, load_pf: float) -> list[dict]:
    """Every setup_rising and hold_rising table of the cell, their refinement rounds run together."""
    grids = read_cell_grids(shipped, c.name)
    keys = constraint_keys(c)
    runs, asked, records, refs = {}, {}, {}, {}
    for arc, key in keys:
        g = (arc.pin, arc.related_pin, arc.timing_type, key.table)
        if g not in grids or grids[g][1] is None:
            raise BuildError(f"the shipped library has no two-axis {key.table} grid for {c.name} {arc.name} "
                             f"{arc.timing_type}")
        i1, i2 = grids[g]
        runs[key] = table.refine_rounds(list(i1), list(i2))
        asked[key] = next(runs[key])
        records[key], refs[key] = {}, {}
    done: dict[table.TableKey, table.Refined] = {}
    ref_y = {key: min(grids[(a.pin, a.related_pin, a.timing_type, key.table)][1]) for a, key in keys}
    while asked:
        jobs, slots = [], []
        for key, pts in asked.items():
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
                items = (key.pin, key.kind, key.edge, x * NS, tuple(y * NS for y in ys), load_pf * PF,
                         ref_y[key] * NS, known, rows)
                jobs.append(Job("column", c.name, netlist_kind, corner_name, str(root), items))
                slots.append((key, x, ys))
        results = run_jobs(run_job, jobs, desc=f"{c.name} {netlist_kind} constraints", pool=pool)
        got: dict[table.TableKey, dict] = {key: {} for key in asked}
        for (key, x, ys), res in zip(slots, results):
            refs[key][x] = res["references"]
            for y, r in zip(ys, res["points"]):  # the job solves its points in increasing y
                records[key][(x, y)] = r
                got[key][(x, y)] = r["value_ps"]
        nxt = {}
        for key in asked:
            try:
                nxt[key] = runs[key].send(got[key])
            except StopIteration as stop:
                done[key] = stop.value
        asked = nxt
    out = []
    for arc, key in keys:
        ref = done[key]
        out.append({
            "pin": key.pin, "related_pin": arc.related_pin, "timing_type": key.timing_type, "table": key.table,
            "kind": key.kind, "edge": key.edge, "load_pf": load_pf,
            "index_1_ns": ref.index_1, "index_2_ns": ref.index_2, "values_ps": ref.values,
            "added_index_1_ns": ref.added_1, "added_index_2_ns": ref.added_2,
            "worst_midpoint_ps": ref.worst_midpoint_ps, "midpoints_over_limit": [list(m) for m in ref.misses],
            "unchecked_intervals_1_ns": [list(i) for i in ref.unchecked_1],
            "unchecked_intervals_2_ns": [list(i) for i in ref.unchecked_2],
            "rounds": ref.rounds, "measured_points": ref.measured,
            "points": [records[key][p] for p in sorted(records[key])],
            "references": {f"{x:g}": refs[key][x] for x in sorted(refs[key])},
        })
    return out


def measure_cell(name: str, netlist_kind: str, corner_name: str, root: Path, pool: Pool) -> dict:
    c = cells.get(name)
    if c.status != "built" or c.state_group != "ff":
        raise BuildError(f"{name} is not built yet (architecture build step {c.step}); see signoff/pending")
    ctx = Context(c, kit.corner(corner_name), netlist_kind, root)
    ctx.netlist  # a missing extraction fails here, in the parent, with its one line
    shipped = kit.shipped_liberty(corner_name)
    arcs = [a for a in c.delay_arcs() if a.status == "built"]
    if len(arcs) != 1 or arcs[0].timing_type != "rising_edge":
        raise BuildError(f"{name}: this build writes one rising_edge arc, the catalogue has {len(arcs)}")
    delay, capf = _measure_delays(c, netlist_kind, corner_name, root, pool, arcs[0], shipped)
    load_pf = delay["dense_index_2_pf"][0]  # constraints drive the first load index
    constraints = _measure_constraints(c, netlist_kind, corner_name, root, pool, shipped, load_pf)
    w_um, h_um = read_lef_size(kit.lef(), name)
    return {
        "cell": name, "area_um2": round(w_um * h_um, 6), "delay": delay, "capacitance_f": capf,
        "constraints": constraints,
        "netlist": str(ctx.netlist.relative_to(root)) if ctx.netlist.is_relative_to(root) else
        f"$PDK_ROOT/{ctx.netlist.relative_to(kit.pdk_root())}",
        "netlist_sha256": kit.file_digest(ctx.netlist),
    }


# --------------------------------------------------------------------------------- the library

def measure_library(netlist_kind: str, cell_names: list[str], corner_name: str, root: Path | None = None,
                    workers: int | None = None) -> dict:
    """Run every measurement and return the figures that write_from_figures writes."""
    root = (root or Path.cwd()).resolve()
    corner = kit.corner(corner_name)
    if netlist_kind not in kit.NETLISTS:
        raise BuildError(f"--netlist {netlist_kind}: plain or extracted")
    with Pool(worker_count(workers)) as pool:  # one model load a worker for the whole build
        built = [measure_cell(name, netlist_kind, corner_name, root, pool) for name in cell_names]
    inputs = {
        "netlist": netlist_kind, "cells": cell_names, "corner": corner_name,
        "kit_fingerprint": kit.fingerprint(corner.section),
        "netlists_sha256": {b["cell"]: b["netlist_sha256"] for b in built},
        "code_sha256": code_digest(),
        "ngspice": ngspice_version(),
    }
    return {"format": FIGURES_FORMAT, "generator": f"lucidflop {__version__}", "run_id": run_id("lib", inputs),
            "library": library_name(netlist_kind, corner_name), "inputs": inputs, "cells": built}


def _added(points_1: list, points_2: list) -> list[str]:
    """'index_N + [points]' for each axis that gained points."""
    return [f"index_{n} + {pts}" for n, pts in ((1, points_1), (2, points_2)) if pts]


def _comments(fig: dict) -> list[str]:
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
        "Driver: a straight ramp whose 20-80% time is the index slew. Delays from CLK 50% to Q's last "
        "50% crossing; transitions 20-80%.",
        f"The figures it is written from are in {name}.json beside it: `lucidflop lib --from-figures` "
        "writes this file from them with no simulation.",
    ]
    for b in fig["cells"]:
        out.append(f"{b['cell']}: netlist {b['netlist']} (sha256 {b['netlist_sha256'][:16]}).")
        for t in DELAY_TABLES:  # in the writer's order: the figures file holds its keys sorted
            r = b["delay"]["tables"][t]
            added = _added(r["added_index_1_ns"], r["added_index_2_pf"])
            over = r["midpoints_over_limit"]
            out.append(
                f"  {t}: shipped points{', added ' + '; '.join(added) if added else ''}; worst midpoint "
                f"{r['worst_midpoint_pct']}% from bilinear"
                + (f"; {len(over)} midpoints still past {DELAY_LIMIT_PCT}% (axes full)" if over else "")
            )
        for k in b["constraints"]:
            added = _added([round(x, 6) for x in k["added_index_1_ns"]], [round(x, 6) for x in k["added_index_2_ns"]])
            over = k["midpoints_over_limit"]
            worst = k["worst_midpoint_ps"]
            unchecked = len(k["unchecked_intervals_1_ns"]) + len(k["unchecked_intervals_2_ns"])
            out.append(
                f"  {k['pin']} {k['timing_type']} {k['table']}: shipped points"
                f"{', added ' + '; '.join(added) if added else ''}; worst measured midpoint "
                f"{'none' if worst is None else f'{worst:.3f} ps'} from bilinear"
                + (f"; {len(over)} midpoints still past {table.LIMIT_PS:g} ps (axes full)" if over else "")
                + (f"; the midpoints of the {unchecked} intervals made by the last splits are not measured "
                   "(the axis was full)" if unchecked else "")
            )
        if b["constraints"]:
            k0 = b["constraints"][0]
            out.append(
                f"  Constraints: Q loaded by {k0['load_pf']:g} pF; each point solved in every state of next_state "
                "and the larger written; 10% clk-Q pushout for a state whose Q toggles, Q within 10% of "
                "its rail for one whose Q stays; each bracket closed to 0.1 ps.")
        out.append("  Not in this file yet: min_pulse_width, leakage_power, internal_power.")
    return out


def _cell_from_figures(b: dict) -> Cell:
    c = cells.get(b["cell"])
    d = b["delay"]
    tables = {t: Table(index_1=r["index_1_ns"], index_2=r["index_2_pf"], values=r["values_ns"])
              for t, r in d["tables"].items()}
    timing = Timing(related_pin=d["related_pin"], timing_type=d["timing_type"], timing_sense=d["timing_sense"],
                    tables=tables, variables=("input_net_transition", "total_output_net_capacitance"))
    constraint_timings: dict[str, list[Timing]] = {}
    grouped: dict[tuple[str, str, str], dict[str, Table]] = {}
    for k in b["constraints"]:
        t = Table(index_1=k["index_1_ns"], index_2=k["index_2_ns"],
                  values=[[v * PS / NS for v in row] for row in k["values_ps"]])
        grouped.setdefault((k["pin"], k["related_pin"], k["timing_type"]), {})[k["table"]] = t
    for (pin, related, ttype), tabs in grouped.items():
        constraint_timings.setdefault(pin, []).append(
            Timing(related_pin=related, timing_type=ttype, timing_sense=None, tables=tabs,
                   variables=CONSTRAINT_VARIABLES))
    pins = []
    for p, role in c.pins.items():
        if role == "output":
            continue
        cap = b["capacitance_f"][p]
        pins.append(Pin(name=p, direction="input", clock=(role == "clock"),
                        capacitance=0.5 * (cap["rise"] + cap["fall"]) / PF,
                        rise_capacitance=cap["rise"] / PF, fall_capacitance=cap["fall"] / PF,
                        timings=constraint_timings.get(p, [])))
    for p in c.outputs:
        pins.append(Pin(name=p, direction="output", function=c.functions[p],
                        timings=[timing] if p == d["pin"] else []))
    ff = FF(iq=c.ff["iq"], iqn=c.ff["iqn"], clocked_on=c.ff["clocked_on"], next_state=c.ff["next_state"],
            clear=c.ff.get("clear"), preset=c.ff.get("preset"))
    return Cell(name=c.name, area=b["area_um2"], pg_pins=[PgPin(**p) for p in c.pg_pins], pins=pins, ff=ff)


def write_from_figures(fig: dict, out_dir: Path) -> Path:
    """The Liberty of the figures, and the figures beside it; no simulation."""
    if not isinstance(fig, dict) or fig.get("format") != FIGURES_FORMAT:
        raise BuildError(f"figures of format {FIGURES_FORMAT} expected (a dict with 'format': {FIGURES_FORMAT})")
    try:
        header = read_header(kit.shipped_liberty(fig["inputs"]["corner"]))
        lib = Library(name=fig["library"], header=header, cells=[_cell_from_figures(b) for b in fig["cells"]],
                      comments=_comments(fig))
    except (KeyError, TypeError) as exc:
        raise BuildError(f"figures lack or garble {exc!s}") from exc
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{fig['library']}.lib"
    write_library(lib, path)
    atomic_write(out_dir / f"{fig['library']}.json", figures_text(fig))
    return path


def figures_text(fig: dict) -> str:
    return json.dumps(fig, indent=1, sort_keys=True) + "\n"


def read_figures(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise BuildError(f"cannot read figures {path}: {exc}") from exc


def build_library(netlist_kind: str, cell_names: list[str], corner_name: str, out_dir: Path,
                  root: Path | None = None, workers: int | None = None) -> tuple[Path, dict]:
    fig = measure_library(netlist_kind, cell_names, corner_name, root, workers)
    return write_from_figures(fig, out_dir), fig
