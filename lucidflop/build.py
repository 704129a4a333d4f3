"""`lucidflop lib`: characterise the built cells on one netlist at one corner and write their Liberty.

For each flop: CLK->Q cell_rise, cell_fall, rise_transition, fall_transition measured on the dense grid
(the shipped index points and every midpoint), the written grid chosen by sweep.grid (points added where
a midpoint misses by more than 2%), and each input pin's rise/fall capacitance by charge over swing.
Steps run on the local pool, one model load per worker, through the result cache.
"""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import __version__, cells, kit
from .errors import LucidflopError
from .liberty import FF, Cell, Library, PgPin, Pin, Timing, read_cell_grids, read_header, read_lef_size
from .liberty import write_library
from .records import atomic_write, run_id
from .spice import Cache, ngspice_version, run_jobs, sources_digest, worker_count
from .sweep import capacitance, flop, grid
from .sweep.context import PACKAGE, Context

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_LIMIT_PCT = 2.0
NS, PF = 1e-9, 1e-12


class BuildError(LucidflopError):
    """A cell that can't be built by this code, or a grid that the shipped library lacks."""


def code_digest() -> str:
    return sources_digest(sorted(PACKAGE.rglob("*.py")) + sorted(PACKAGE.rglob("*.sp")) + [PACKAGE / "cells.toml"])


def library_name(netlist_kind: str, corner: str) -> str:
    return f"lucidflop_{netlist_kind}_{corner}"


# ----------------------------------------------------------------------------------- pool jobs

@dataclass(frozen=True)
class Job:
    kind: str  # 'delay' | 'cap'
    cell: str
    netlist_kind: str
    corner: str
    root: str
    items: tuple  # delay: ((slew_s, load_f), ...); cap: (pin,)


def _context(job: Job) -> Context:
    return Context(cells.get(job.cell), kit.corner(job.corner), job.netlist_kind, Path(job.root))


def run_job(job: Job, run_dir: Path):
    ctx = _context(job)
    cache = Cache(Path(job.root) / "build/cache")
    with ctx.session(run_dir, f"{job.kind}_{job.netlist_kind}") as s:
        if job.kind == "delay":
            return [flop.delay_point(ctx, s, cache, slew, load) for slew, load in job.items]
        if job.kind == "cap":
            pc = capacitance.pin_capacitance(ctx, s, cache, job.items[0])
            return {"pin": pc.pin, "rise_f": pc.rise_f, "fall_f": pc.fall_f,
                    "per_state": [[st, r, f] for st, r, f in pc.per_state]}
    raise BuildError(f"unknown job kind {job.kind}")


def _chunks(items: list, n: int) -> list[list]:
    """n interleaved chunks (neighbouring grid points cost alike, so each chunk gets a fair share)."""
    n = max(1, min(n, len(items)))
    return [items[k::n] for k in range(n)]


# ------------------------------------------------------------------------------------ one cell

@dataclass
class CellBuild:
    cell: Cell
    report: dict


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


def build_cell(name: str, netlist_kind: str, corner_name: str, root: Path, workers: int) -> CellBuild:
    c = cells.get(name)
    if c.status != "built" or c.state_group != "ff":
        raise BuildError(f"{name} is not built yet (architecture build step {c.step}); see signoff/pending")
    ctx = Context(c, kit.corner(corner_name), netlist_kind, root)
    ctx.netlist  # a missing extraction fails here, in the parent, with its one line
    shipped = kit.shipped_liberty(corner_name)
    arcs = [a for a in c.delay_arcs() if a.status == "built"]
    if len(arcs) != 1 or arcs[0].timing_type != "rising_edge":
        raise BuildError(f"{name}: this build writes one rising_edge arc, the catalogue has {len(arcs)}")
    arc = arcs[0]
    x_ns, y_pf = delay_grid(c, arc, shipped)
    dx, dy = grid.dense_axis(x_ns), grid.dense_axis(y_pf)
    points = [(s * NS, l * PF) for s in dx for l in dy]
    chunks = _chunks(points, workers)
    jobs = [Job("delay", name, netlist_kind, corner_name, str(root), tuple(ch)) for ch in chunks]
    jobs += [Job("cap", name, netlist_kind, corner_name, str(root), (p,)) for p in c.inputs]
    results = run_jobs(run_job, jobs, workers=workers, desc=f"{name} {netlist_kind}")
    measured = {}
    for ch, res in zip(chunks, results[: len(chunks)]):
        for pt, r in zip(ch, res):
            measured[pt] = r
    caps = {r["pin"]: r for r in results[len(chunks):]}

    tables, report_tables = {}, {}
    for t in DELAY_TABLES:
        dense = np.array([[measured[(s * NS, l * PF)][f"{t}_s"] / NS for l in dy] for s in dx])
        ch = grid.choose(dense, dx, dy, limit_pct=DELAY_LIMIT_PCT)
        tables[t] = ch.table
        report_tables[t] = {
            "index_1_ns": ch.table.index_1, "index_2_pf": ch.table.index_2,
            "added_index_1_ns": ch.added_1, "added_index_2_pf": ch.added_2,
            "midpoints_over_limit": [[m.x, m.y, round(m.pct, 3)] for m in ch.misses],
            "worst_midpoint_pct": round(ch.worst.pct, 3) if ch.worst else None,
        }
    w_um, h_um = read_lef_size(kit.lef(), name)
    pins = []
    for p, role in c.pins.items():
        if role == "output":
            continue
        pc = caps[p]
        pins.append(Pin(name=p, direction="input", clock=(role == "clock"),
                        capacitance=0.5 * (pc["rise_f"] + pc["fall_f"]) / PF,
                        rise_capacitance=pc["rise_f"] / PF, fall_capacitance=pc["fall_f"] / PF))
    timing = Timing(related_pin=arc.related_pin, timing_type=arc.timing_type, timing_sense=arc.timing_sense,
                    tables=tables, variables=("input_net_transition", "total_output_net_capacitance"))
    for p in c.outputs:
        pins.append(Pin(name=p, direction="output", function=c.functions[p],
                        timings=[timing] if p == arc.pin else []))
    ff = FF(iq=c.ff["iq"], iqn=c.ff["iqn"], clocked_on=c.ff["clocked_on"], next_state=c.ff["next_state"],
            clear=c.ff.get("clear"), preset=c.ff.get("preset"))
    pg = [PgPin(**p) for p in c.pg_pins]
    cell = Cell(name=name, area=round(w_um * h_um, 6), pg_pins=pg, pins=pins, ff=ff)
    report = {
        "cell": name, "arc": arc.name, "tables": report_tables,
        "dense_points": len(points),
        "capacitance_f": {p: {"rise": caps[p]["rise_f"], "fall": caps[p]["fall_f"],
                              "per_side_state": caps[p]["per_state"]} for p in c.inputs},
        "netlist": str(ctx.netlist.relative_to(root)) if ctx.netlist.is_relative_to(root) else
        f"$PDK_ROOT/{ctx.netlist.relative_to(kit.pdk_root())}",
        "netlist_sha256": kit.file_digest(ctx.netlist),
    }
    return CellBuild(cell, report)


# --------------------------------------------------------------------------------- the library

def build_library(netlist_kind: str, cell_names: list[str], corner_name: str, out_dir: Path,
                  root: Path | None = None, workers: int | None = None) -> tuple[Path, dict]:
    root = (root or Path.cwd()).resolve()
    corner = kit.corner(corner_name)
    if netlist_kind not in kit.NETLISTS:
        raise BuildError(f"--netlist {netlist_kind}: plain or extracted")
    n = worker_count(workers)
    header = read_header(kit.shipped_liberty(corner_name))
    builds = [build_cell(name, netlist_kind, corner_name, root, n) for name in cell_names]
    inputs = {
        "netlist": netlist_kind, "cells": cell_names, "corner": corner_name,
        "kit_fingerprint": kit.fingerprint(corner.section),
        "netlists_sha256": {b.cell.name: b.report["netlist_sha256"] for b in builds},
        "code_sha256": code_digest(),
        "ngspice": ngspice_version(),
    }
    rid = run_id("lib", inputs)
    name = library_name(netlist_kind, corner_name)
    comments = [
        f"{name}: generated by lucidflop {__version__}, run {rid}; regenerate it with the command below rather than editing it.",
        f"Command: lucidflop lib --netlist {netlist_kind} --corner {corner_name} --cells {' '.join(cell_names)}",
        f"Kit sky130A, models libs.tech/combined/sky130.lib.spice section {corner.section} "
        f"(fingerprint {inputs['kit_fingerprint'][:16]}), {inputs['ngspice']}, {corner.vdd} V, {corner.temp_c:g} C.",
        "Every number is measured by lucidflop's own ngspice runs; the shipped header gives the units, "
        "thresholds, slew derate, operating conditions and index points only.",
        "Driver: a straight ramp whose 20-80% time is the index slew. Delays from CLK 50% to Q's last "
        "50% crossing; transitions 20-80%.",
    ]
    for b in builds:
        comments.append(f"{b.cell.name}: netlist {b.report['netlist']} (sha256 {b.report['netlist_sha256'][:16]}).")
        for t, r in b.report["tables"].items():
            added = []
            if r["added_index_1_ns"]:
                added.append(f"index_1 + {r['added_index_1_ns']}")
            if r["added_index_2_pf"]:
                added.append(f"index_2 + {r['added_index_2_pf']}")
            over = r["midpoints_over_limit"]
            comments.append(
                f"  {t}: shipped points{', added ' + '; '.join(added) if added else ''}; worst midpoint "
                f"{r['worst_midpoint_pct']}% from bilinear"
                + (f"; {len(over)} midpoints still past {DELAY_LIMIT_PCT}% (axes full)" if over else "")
            )
        comments.append(
            f"  Not in this file yet: setup_rising and hold_rising tables (next build step, with the "
            f"unseen-point gate), min_pulse_width, leakage_power, internal_power."
        )
    lib = Library(name=name, header=header, cells=[b.cell for b in builds], comments=comments)
    out_dir = Path(out_dir)
    path = out_dir / f"{name}.lib"
    out_dir.mkdir(parents=True, exist_ok=True)
    write_library(lib, path)
    report = {"run_id": rid, "inputs": inputs, "cells": [b.report for b in builds]}
    atomic_write(out_dir / f"{name}.json", json.dumps(report, indent=1, sort_keys=True) + "\n")
    return path, report
