"""CPU of the unseen-point gate once every table of the six central cells is built (design review T6)."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit
from ..errors import LucidflopError
from ..sweep import states
from .unseen import BUILD_RULES, GATES, read_limits, rerun_tables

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

    Every cell counts from sweep.states: a flop's setup and hold from next_state, recovery and removal
    the release of the clear after a clocked and after an idle-clock history, a latch's and a clock
    gate's the two levels held before the window opened.
    """
    out = []
    for a in c.arcs:
        kind = a.timing_type.split("_")[0]
        if kind not in TABLED:
            continue
        edges = ("rise",) if kind in ("recovery", "removal") else ("rise", "fall")
        for edge in edges:
            if c.state_group in ("ff", "latch", "statetable"):
                n = len(states.constraint_states(c, a.pin, kind, edge))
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
    by_point: dict[str, tuple[int, float]]  # rule point -> (state solves, CPU-s); empty in an older record


def _by_point(raw) -> dict[str, tuple[int, float]]:
    out = {}
    for rule, f in raw.items():
        solves, cpu_s = f["state_solves"], f["cpu_s"]
        if isinstance(solves, bool) or not isinstance(solves, int) or isinstance(cpu_s, (bool, str)):
            raise ValueError(f"by_point {rule}: {solves!r} state solves in {cpu_s!r} CPU-s")
        if solves < 1 or not float(cpu_s) > 0:
            raise ValueError(f"by_point {rule}: {solves} state solves in {cpu_s} CPU-s")
        out[rule] = (solves, float(cpu_s))
    return out


def read_record(path: Path) -> Measured:
    """A record of check unseen; one whose probes came mostly from the cache measured no solve's CPU."""
    try:
        rec = json.loads(Path(path).read_text())
        f = rec["figures"]
        m = Measured(rec["inputs"]["netlist"], int(f["state_solves"]), float(f["cpu_s"]), int(f["probes"]),
                     int(f["transients_run"]), _by_point(f.get("by_point", {})))
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as exc:
        raise EstimateError(f"{path}: no record of check unseen with state_solves, probes, transients_run "
                            f"and cpu_s, and by_point if any ({exc})") from exc
    if m.state_solves < 1 or not m.cpu_s > 0:
        raise EstimateError(f"{path}: {m.state_solves} state solves in {m.cpu_s} CPU-s")
    if 2 * m.transients_run < m.probes:
        raise EstimateError(f"{path}: {m.probes - m.transients_run} of {m.probes} probes came from the cache, so "
                            "the run measured no solve's CPU; run check unseen on an empty cache")
    return m


def rule_points(gates: Path = GATES) -> list[str]:
    limits = read_limits(gates)
    if len(limits.fractions) != limits.per_table:
        raise EstimateError(f"{gates}: {len(limits.fractions)} rule points against unseen_points_per_table "
                            f"{limits.per_table}")
    return list(limits.fractions)


def points_per_table(gates: Path = GATES) -> int:
    return len(rule_points(gates))


@dataclass(frozen=True)
class Estimate:
    netlist: str
    state_solves: int  # measured in its records
    cpu_s: float
    per_solve_s: dict[str, float]  # rule point -> CPU-s a state solve
    by_point: bool  # False: one mean rate for every rule point
    cpu_min: float  # the gate on the six central cells


def estimate(records: list[Measured], names: tuple[str, ...] = CENTRAL,
             gates: Path = GATES) -> tuple[list[Table], list[Estimate]]:
    """The tables and one estimate a netlist, at the CPU a state solve of each rule point where every
    record of the netlist has it and at the mean of the netlist's solves where not."""
    if not records:
        raise EstimateError("no record of check unseen to take the CPU of a state solve from")
    rules = rule_points(gates)
    tables = [t for n in names for t in tables_of(cells.get(n))]
    # the build's points are solved again on one setup and one hold table a cell, the others on every table
    again = sum(t.states for t in tables if (t.pin, t.timing_type, t.table) in rerun_tables(t.cell))
    solves = {rule: again if rule in BUILD_RULES else sum(t.states for t in tables) for rule in rules}
    out = []
    for netlist in dict.fromkeys(r.netlist for r in records):
        mine = [r for r in records if r.netlist == netlist]
        solved, cpu_s = sum(r.state_solves for r in mine), sum(r.cpu_s for r in mine)
        by_point = all(set(rules) <= set(r.by_point) for r in mine)
        if by_point:
            rate = {rule: sum(r.by_point[rule][1] for r in mine) / sum(r.by_point[rule][0] for r in mine)
                    for rule in rules}
        else:
            rate = {rule: cpu_s / solved for rule in rules}
        out.append(Estimate(netlist, solved, cpu_s, rate, by_point,
                            sum(solves[rule] * rate[rule] for rule in rules) / 60.0))
    return tables, out


# the sample's share of the path and mapping cells (build step 4)

@dataclass(frozen=True)
class Step4:
    netlist: str
    sampled_points: int
    sampled_transients: int
    rest_points: int  # the first and last points of every group not in the sample
    rest_transients: int


def _transients(rec: dict) -> int:
    return len(rec.get("side_states") or [None])


def step4_share(sample_path: Path, root: Path) -> list[Step4]:
    """Per netlist, the delay points of the combinational cells that the sample re-runs and those the
    first and last points of every other timing group would add, from the committed figures."""
    from .. import cost, figures, rerun

    sample = rerun.read_sample(sample_path)
    out = []
    for netlist in kit.NETLISTS:
        fig = cost.committed(netlist, "tt_025C_1v80", root)
        if fig is None:
            raise EstimateError(f"no committed figures of the {netlist} netlist")
        names = {n for n in figures.cells_of(fig) if cells.get(n).state_group == "combinational"}
        chosen = [id(rec) for e, _, rec in rerun.select(fig, sample) if rec is not None and e.kind == "delay"
                  and e.cell in names]
        corners = []
        for arc in figures.of(fig, "delay_arc"):
            if arc["cell"] not in names:
                continue
            ends = {(arc["index_1_ns"][0], arc["index_2_pf"][0]), (arc["index_1_ns"][-1], arc["index_2_pf"][-1])}
            corners += [r for r in figures.of(fig, "delay", arc["cell"])
                        if (r["pin"], r["related_pin"], r.get("timing_sense")) ==
                        (arc["pin"], arc["related_pin"], arc["timing_sense"])
                        and (r["related_ns"], r["load_pf"]) in ends]
        sampled = [r for r in corners if id(r) in chosen]
        rest = [r for r in corners if id(r) not in chosen]
        out.append(Step4(netlist, len(sampled), sum(map(_transients, sampled)), len(rest),
                         sum(map(_transients, rest))))
    return out
