"""What a build or a single point will cost, counted from the committed figures of the same netlist."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import figures
from .build import library_name


@dataclass(frozen=True)
class Rate:
    cpu_s: float  # CPU-s a transient
    run: str


# CPU-s a transient of a whole build, model loads and histories included: the CPU of the last build of
# the four flops (8-core machine, 4 workers a netlist, both netlists side by side) over the transients
# in its figures.
CPU_S_PER_TRANSIENT = {
    "extracted": Rate(835.4 * 60 / 70431, "lib-090d61d8c048"),
    "plain": Rate(757.6 * 60 / 76587, "lib-05f776dc79e0"),
}

# single points, where the figures lack the table or the state
REFERENCE_TRANSIENTS = 2  # two far offsets that agree
COLD_SEARCH_TRANSIENTS = 24  # the most a cold search took in run bench-snapshot-7c4a5dfb829e
RULE_A_TRANSIENTS = 12  # rule A's least: five coarse points about the D-Q minimum, then seven fine ones


def figures_path(netlist_kind: str, corner: str, root: Path | None = None) -> Path:
    return (root or Path(".")) / "lib" / netlist_kind / f"{library_name(netlist_kind, corner)}.json"


def committed(netlist_kind: str, corner: str, root: Path | None = None) -> dict | None:
    """The committed figures of the netlist, or None where no library was ever built for it."""
    path = figures_path(netlist_kind, corner, root)
    return figures.read(path) if path.is_file() else None


def _count(item: dict, key: str, record: dict | None = None) -> int:
    """item[key] as a count of transients; record names the record that holds item, where it is a state."""
    v = item.get(key)
    if isinstance(v, bool) or not isinstance(v, int) or v < 0:
        r = record or item
        state = f" state {item.get('state')}" if record else ""
        raise figures.FiguresError(f"{r['record']} record of {r['cell']} {r['pin']} {r['timing_type']} at "
                                   f"{r.get('related_ns')} ns{state}: {key} is {v!r}, no count of transients")
    return v


# ------------------------------------------------------------------------------------ a library

@dataclass(frozen=True)
class CellCost:
    cell: str
    delay_points: int
    capacitances: int
    constraint_points: int
    pulse_widths: int
    transients: int


def cell_cost(fig: dict, name: str) -> CellCost | None:
    """The points of the cell's last build and their transients, or None where the figures lack it."""
    if name not in figures.cells_of(fig):
        return None
    delays = figures.of(fig, "delay", name)
    caps = figures.of(fig, "capacitance", name)
    points = figures.of(fig, "constraint", name)
    pulses = figures.of(fig, "pulse", name)

    # one step a delay point and data path, one a capacitance side state
    transients = sum(len(r.get("side_states") or [None]) for r in delays)
    transients += sum(len(r["per_side_state"]) for r in caps)
    transients += sum(_count(st, "probes", r) for r in points for st in r["states"])
    transients += sum(_count(r, "probes") for r in figures.of(fig, "reference", name))
    transients += sum(_count(r, "probes") for r in pulses)
    return CellCost(name, len(delays), len(caps), len(points), len(pulses), transients)


@dataclass
class Estimate:
    netlist: str
    path: Path
    run_id: str | None  # None: no figures for this netlist
    rate: Rate
    cells: dict[str, CellCost | None]

    @property
    def known(self) -> list[CellCost]:
        return [c for c in self.cells.values() if c is not None]

    def cpu_min(self, c: CellCost) -> float:
        return c.transients * self.rate.cpu_s / 60


def estimate(netlist_kind: str, corner: str, names: list[str], root: Path | None = None) -> Estimate:
    fig = committed(netlist_kind, corner, root)
    return Estimate(netlist_kind, figures_path(netlist_kind, corner, root), fig and fig["run_id"],
                    CPU_S_PER_TRANSIENT[netlist_kind],
                    {n: cell_cost(fig, n) if fig else None for n in names})


def lines(est: Estimate, corner: str, workers: int) -> list[str]:
    """The points and CPU of the build, a row a cell, and last the totals."""
    source = f"figures of run {est.run_id}, {est.path}" if est.run_id else f"no figures at {est.path}"
    out = [f"lucidflop lib on the {est.netlist} netlist at {corner}, the points of the last build ({source}):",
           f"  {'cell':28} {'delay':>6} {'pin_cap':>7} {'constraint':>10} {'pulse':>5} {'transients':>10} "
           f"{'CPU-min':>8}"]
    for name, c in est.cells.items():
        if c is None:
            out.append(f"  {name:28} no estimate (never built)")
        else:
            out.append(f"  {name:28} {c.delay_points:6d} {c.capacitances:7d} {c.constraint_points:10d} "
                       f"{c.pulse_widths:5d} {c.transients:10d} {est.cpu_min(c):8.1f}")
    known = est.known
    if not known:
        return out + [f"total: no estimate, no cell of this command was ever built on the {est.netlist} netlist"]
    cpu = sum(est.cpu_min(c) for c in known)
    total = (f"total: {sum(c.delay_points for c in known)} delay points, {sum(c.capacitances for c in known)} pin "
             f"capacitances, {sum(c.constraint_points for c in known)} constraint points, "
             f"{sum(c.pulse_widths for c in known)} pulse widths, {sum(c.transients for c in known)} transients; "
             f"about {cpu:.0f} CPU-min at {est.rate.cpu_s:.2f} CPU-s a transient (build {est.rate.run}), "
             f"{cpu / workers:.0f} min wall with {workers} worker{'s' if workers != 1 else ''} kept busy")
    lacking = [n for n, c in est.cells.items() if c is None]
    if lacking:
        total += f"; no estimate for {', '.join(lacking)} (never built)"
    out.append(total)
    return out


# --------------------------------------------------------------------------------- a single point

def point_transients(fig: dict | None, cell: str, table_id: tuple[str, str, str, str], related_ns: float,
                     constrained_ns: float, state_names: list[str], rule_a_states: int = 0) -> int:
    """The transients of one constraint point solved cold in every state: a history, the references
    and the search of each state, and rule A's scan where asked.

    A state takes its probes from the figures where they searched it cold at this very point, else
    the mean cold search of the table, and its references from the figures' column at this related
    slew."""
    pin, related_pin, timing_type, table = table_id
    tid = (cell, pin, related_pin, timing_type, table)

    def here(r: dict, constrained: bool = True) -> bool:
        return (figures.table_id(r) == tid and abs(r["related_ns"] - related_ns) < 1e-9
                and (not constrained or abs(r["constrained_ns"] - constrained_ns) < 1e-9))

    records = [r for r in figures.of(fig, "constraint", cell) if figures.table_id(r) == tid] if fig else []
    cold = [_count(st, "probes", r) for r in records for st in r["states"] if st.get("start") == "cold"]
    mean = round(sum(cold) / len(cold)) if cold else COLD_SEARCH_TRANSIENTS
    searched = {st["state"]: _count(st, "probes", r) for r in records if here(r) for st in r["states"]
                if st.get("start") == "cold"}
    references = {r["state"]: _count(r, "probes") for r in figures.of(fig, "reference", cell)
                  if here(r, constrained=False)} if fig else {}
    return (sum(1 + references.get(s, REFERENCE_TRANSIENTS) + searched.get(s, mean) for s in state_names)
            + rule_a_states * RULE_A_TRANSIENTS)
