"""Figures files: every measured number a Liberty file is written from, one record a line."""

from __future__ import annotations

import json
import math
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
                  "offset_ps", "window_ps", "probes"),
    "constraint": ("cell", "pin", "related_pin", "timing_type", "table", "related_ns", "constrained_ns",
                   "value_ps", "state", "all_states_searched", "states"),
    "pulse_table": ("cell", "pin", "related_pin", "timing_type", "table", "kinds", "load_pf", "index_1_ns"),
    "pulse": ("cell", "pin", "related_pin", "timing_type", "table", "related_ns", "value_ps", "kind",
              "ramp_limited", "probes", "kinds"),
    "rerun": ("sample", "run_id", "points"),
    # a rule point of the unseen-point gate that the build solved directly
    "unseen": ("cell", "pin", "related_pin", "timing_type", "table", "rule", "related_ns", "constrained_ns",
               "warm_ps", "value_ps", "state", "states"),
}
# a reference record's delay: a flop's clk-Q, a latch's D-Q with GATE open, a clock gate's GCLK rise
REFERENCE_KEYS = ("clk_q_ref_ps", "d_q_ref_ps", "gclk_rise_ref_ps")
HEADER = ("format", "generator", "inputs", "library", "run_id")
TABLE_KEYS = ("cell", "pin", "related_pin", "timing_type", "table")
SAME_PS = 1e-9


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
        if kind == "reference" and sum(k in r for k in REFERENCE_KEYS) != 1:
            raise FiguresError(f"{where}: reference record {n} holds not exactly one of {', '.join(REFERENCE_KEYS)}")
        if kind in ("constraint", "unseen"):
            fault = constraint_fault(r)
            if fault:
                raise FiguresError(f"{where}: {kind} record {n} ({r['cell']} {r['pin']} {r['timing_type']} "
                                   f"{r['table']} at ({r['related_ns']}, {r['constrained_ns']}) ns): {fault}")
    return fig


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def constraint_fault(r: dict) -> str | None:
    """What makes a constraint record disagree with its own states, or None.

    The record's value_ps must be the largest value_ps of its searched states and its state that
    state's name; a state that passed at once (at_most_ps) must not lie above it."""
    states = r["states"]
    if not isinstance(states, list) or not states or not all(isinstance(st, dict) for st in states):
        return "states is no list of states"
    searched = []
    for st in states:
        name = st.get("state")
        held = [k for k in ("value_ps", "at_most_ps") if k in st]
        if not isinstance(name, str) or len(held) != 1:
            return f"state {name!r} needs a name and exactly one of value_ps and at_most_ps"
        if not _number(st[held[0]]):
            return f"state {name} has {held[0]} {st[held[0]]!r}, no finite number"
        if held == ["value_ps"]:
            searched.append(st)
    if not _number(r["value_ps"]):
        return f"value_ps {r['value_ps']!r} is no finite number"
    if not searched:
        return "no state was searched"
    largest = max(st["value_ps"] for st in searched)
    if abs(r["value_ps"] - largest) > SAME_PS:
        return f"value_ps {r['value_ps']} is not the largest searched state's {largest}"
    if r["state"] not in [st["state"] for st in searched if abs(st["value_ps"] - largest) <= SAME_PS]:
        return f"state {r['state']!r} is not the searched state that sets {largest} ps"
    above = [st["state"] for st in states if "at_most_ps" in st and st["at_most_ps"] > r["value_ps"] + SAME_PS]
    if above:
        return f"state {', '.join(above)} passed at once at a value above the record's {r['value_ps']} ps"
    return None


def reference_ps(r: dict) -> float:
    """The reference delay of a reference record or of a state's record, whichever kind it holds."""
    found = [r[k] for k in REFERENCE_KEYS if k in r]
    if len(found) != 1:
        raise FiguresError(f"a reference holds {len(found)} of {', '.join(REFERENCE_KEYS)}, one expected")
    return found[0]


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
