"""CPU of the unseen-point gate once every table of the six central cells is built (design review T6)."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .. import cells
from ..errors import LucidflopError
from ..sweep import states
from .unseen import GATES, read_limits

CENTRAL = (
    "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_1",
    "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_1",
)
TABLED = ("setup", "hold", "recovery", "removal")


class EstimateError(LucidflopError):
    """A record of the gate's run that can't be read, or a catalogue arc that can't be counted."""


@dataclass(frozen=True)
class Table:
    cell: str
    pin: str
    timing_type: str
    table: str
    states: int


def tables_of(c: cells.Cell) -> list[Table]:
    """Every constraint table the catalogue gives the cell and the states each point is solved in.

    Flops count from sweep.states: setup and hold from next_state; recovery and removal, one table each,
    the release of the clear after a clocked and after an idle-clock history. A latch counts both starting levels of Q, as the flops do. A clock gate has one
    state: the old GATE level sets GCLK's before the edge.
    """
    out = []
    for a in c.arcs:
        kind = a.timing_type.split("_")[0]
        if kind not in TABLED:
            continue
        edges = ("rise",) if kind in ("recovery", "removal") else ("rise", "fall")
        for edge in edges:
            if c.state_group == "ff":
                n = len(states.constraint_states(c, a.pin, kind, edge))
            elif c.state_group == "latch":
                n = 2
            elif c.state_group == "statetable":
                n = 1
            else:
                raise EstimateError(f"{c.name} {a.name} {a.timing_type}: no state count for a "
                                    f"{c.state_group} cell")
            out.append(Table(c.name, a.pin, a.timing_type, f"{edge}_constraint", n))
    return out


@dataclass(frozen=True)
class Measured:
    netlist: str
    state_solves: int
    cpu_s: float
    probes: int
    transients_run: int


def read_record(path: Path) -> Measured:
    """A record of check unseen; one whose probes came mostly from the cache measured no solve's CPU."""
    try:
        rec = json.loads(Path(path).read_text())
        f = rec["figures"]
        m = Measured(rec["inputs"]["netlist"], int(f["state_solves"]), float(f["cpu_s"]), int(f["probes"]),
                     int(f["transients_run"]))
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
        raise EstimateError(f"{path}: no record of check unseen with state_solves, probes, transients_run "
                            f"and cpu_s ({exc})") from exc
    if m.state_solves < 1 or not m.cpu_s > 0:
        raise EstimateError(f"{path}: {m.state_solves} state solves in {m.cpu_s} CPU-s")
    if 2 * m.transients_run < m.probes:
        raise EstimateError(f"{path}: {m.probes - m.transients_run} of {m.probes} probes came from the cache, so "
                            "the run measured no solve's CPU; run check unseen on an empty cache")
    return m


def points_per_table(gates: Path = GATES) -> int:
    return read_limits(gates).per_table


def estimate(records: list[Measured], names: tuple[str, ...] = CENTRAL,
             gates: Path = GATES) -> tuple[list[Table], float, float]:
    """(tables, CPU-s a state solve as measured, CPU-min of the gate on one netlist)."""
    if not records:
        raise EstimateError("no record of check unseen to take the CPU of a state solve from")
    tables = [t for n in names for t in tables_of(cells.get(n))]
    per_solve = sum(r.cpu_s for r in records) / sum(r.state_solves for r in records)
    solves = points_per_table(gates) * sum(t.states for t in tables)
    return tables, per_solve, solves * per_solve / 60.0
