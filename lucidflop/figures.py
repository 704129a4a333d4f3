"""Figures files: every measured number a Liberty file is written from, one record a line."""

from __future__ import annotations

import json
from pathlib import Path

from .errors import LucidflopError

FORMAT = 2

# keys every record of a kind must hold
REQUIRED = {
    "cell": ("cell", "area_um2", "netlist", "netlist_sha256"),
    "capacitance": ("cell", "pin", "rise_f", "fall_f", "per_side_state"),
    "delay_arc": ("cell", "pin", "related_pin", "timing_type", "timing_sense", "index_1_ns", "index_2_pf"),
    "delay": ("cell", "pin", "related_pin", "related_ns", "load_pf", "cell_fall_ns", "fall_transition_ns"),
    "constraint_table": ("cell", "pin", "related_pin", "timing_type", "table", "kind", "edge", "load_pf",
                         "index_1_ns", "index_2_ns"),
    "reference": ("cell", "pin", "related_pin", "timing_type", "table", "related_ns", "constrained_ns", "state",
                  "clk_q_ref_ps", "offset_ps", "window_ps", "probes"),
    "constraint": ("cell", "pin", "related_pin", "timing_type", "table", "related_ns", "constrained_ns",
                   "value_ps", "state", "all_states_searched", "states"),
    "pulse_table": ("cell", "pin", "related_pin", "timing_type", "table", "kinds", "load_pf", "index_1_ns"),
    "pulse": ("cell", "pin", "related_pin", "timing_type", "table", "related_ns", "value_ps", "kind",
              "ramp_limited", "probes", "kinds"),
    "rerun": ("sample", "run_id", "points"),
}
HEADER = ("format", "generator", "inputs", "library", "run_id")
TABLE_KEYS = ("cell", "pin", "related_pin", "timing_type", "table")


class FiguresError(LucidflopError):
    """A figures file that is missing, garbled, of another format, or lacks a record a step needs."""


def text(fig: dict) -> str:
    """The header on the first line, then one record a line, so that a rebuild's diff names the points
    that moved."""
    head = json.dumps({k: fig[k] for k in HEADER}, sort_keys=True)
    lines = [json.dumps(r, sort_keys=True) for r in fig["records"]]
    return head[:-1] + ', "records": [\n' + ",\n".join(lines) + "\n]}\n"


def check(fig, where: str = "figures") -> dict:
    if not isinstance(fig, dict) or fig.get("format") != FORMAT:
        raise FiguresError(f"{where}: figures of format {FORMAT} expected (a dict with 'format': {FORMAT})")
    missing = [k for k in HEADER + ("records",) if k not in fig]
    if missing:
        raise FiguresError(f"{where}: figures lack {', '.join(missing)}")
    if not isinstance(fig["records"], list) or not fig["records"]:
        raise FiguresError(f"{where}: figures hold no records")
    for n, r in enumerate(fig["records"], 1):
        kind = r.get("record") if isinstance(r, dict) else None
        if kind not in REQUIRED:
            raise FiguresError(f"{where}: record {n} is of no known kind ({str(r)[:80]})")
        lack = [k for k in REQUIRED[kind] if k not in r]
        if lack:
            raise FiguresError(f"{where}: {kind} record {n} lacks {', '.join(lack)}")
    return fig


def read(path: Path) -> dict:
    try:
        fig = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise FiguresError(f"cannot read figures {path}: {exc}") from exc
    return check(fig, str(path))


def of(fig: dict, kind: str, cell: str | None = None) -> list[dict]:
    return [r for r in fig["records"] if r["record"] == kind and (cell is None or r.get("cell") == cell)]


def table_id(r: dict) -> tuple[str, ...]:
    return tuple(r[k] for k in TABLE_KEYS)


def cells_of(fig: dict) -> list[str]:
    return [r["cell"] for r in of(fig, "cell")]
