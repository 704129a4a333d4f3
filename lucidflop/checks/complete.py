"""Every arc and input pin capacitance of a built catalogue cell is written in each library under lib/ or
stands in signoff/pending (design review U9)."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, kit, left_out, pending
from ..errors import LucidflopError
from ..sta import arcs

LIBRARIES = Path("lib")


class CompletenessError(LucidflopError):
    """lib/ holds no library of a netlist, or a library that cannot be read."""


@dataclass
class Gap:
    cell: str
    what: str  # the arc (`CLK:D setup_rising`) or the pin (`pin D capacitance`)
    why: str

    def __str__(self) -> str:
        return f"{self.cell} {self.what}: {self.why}"


@dataclass
class Verdict:
    path: Path
    netlist: str
    built: int = 0
    cells: int = 0
    arcs: int = 0
    written: int = 0
    capacitances: int = 0
    listed: list[tuple[Gap, str]] = field(default_factory=list)  # (gap, the pending row that lists it)
    gaps: list[Gap] = field(default_factory=list)


def listing(cell: str, netlist: str, pin: str, arc_name: str, timing_type: str, keys: set[str]) -> str | None:
    """The pending row that lists a part of the cell the library does not write: a left_out row of the
    arc, or a row whose item is the cell itself (lucidflop:cell:CELL)."""
    base = f"lucidflop:left_out:{cell}/{netlist}"
    wanted = (*left_out.row_keys(cell, netlist, pin, timing_type), f"{base}/{arc_name}/{timing_type}")
    found = [key for key in wanted if key in keys]
    found += sorted(key for key in keys if key.split(":")[-1] == cell)
    return found[0] if found else None


def check_library(path: Path, netlist: str, built: list[cells.Cell], keys: set[str]) -> Verdict:
    library = arcs.Library(path)
    verdict = Verdict(path, netlist, len(built))
    for cell in built:
        group = library.cell(cell.name)
        found = arcs.written(group) if group is not None else None
        verdict.cells += group is not None
        verdict.arcs += len(cell.arcs)
        lacking = dict((arc, why) for arc, why in arcs.lacking(cell, found))
        verdict.written += len(cell.arcs) - len(lacking)
        for arc, why in lacking.items():
            gap = Gap(cell.name, f"{arc.name} {arc.timing_type}", why)
            row = listing(cell.name, netlist, arc.pin, arc.name, arc.timing_type, keys)
            if row:
                verdict.listed.append((gap, row))
            else:
                verdict.gaps.append(gap)

        bare = cell.inputs if group is None else arcs.uncapacitated(cell, group)
        verdict.capacitances += len(cell.inputs) - len(bare)
        for pin in bare:
            gap = Gap(cell.name, f"pin {pin} capacitance", "not written")
            row = listing(cell.name, netlist, pin, pin, "capacitance", keys)
            if row:
                verdict.listed.append((gap, row))
            else:
                verdict.gaps.append(gap)
    return verdict


def run(root: Path = LIBRARIES, pending_path: Path = pending.PENDING,
        catalogue: dict[str, cells.Cell] | None = None) -> list[Verdict]:
    """A verdict for every Liberty file under root/NETLIST/, each netlist of the kit at least one."""
    catalogue = catalogue if catalogue is not None else cells.load()
    built = [c for c in catalogue.values() if c.status == "built"]
    keys = {row.key for row in pending.read(pending_path)}
    verdicts = []
    for netlist in kit.NETLISTS:
        files = sorted((Path(root) / netlist).glob("*.lib"))
        if not files:
            raise CompletenessError(f"no Liberty file under {Path(root) / netlist}")
        verdicts += [check_library(path, netlist, built, keys) for path in files]
    return verdicts


def lines(verdict: Verdict, pending_path: Path) -> list[str]:
    """The verdict's summary, then what is listed, a line for each row, then what is missing, a line each."""
    v = verdict
    out = [f"{v.path} ({v.netlist}): {v.cells} of {v.built} built cells, {v.written} of {v.arcs} arcs written, "
           f"{v.capacitances} input pin capacitances"]
    rows: dict[tuple[str, str], list[str]] = {}
    for gap, row in v.listed:
        rows.setdefault((gap.cell, row), []).append(gap.what)
    for (cell, row), parts in rows.items():
        out.append(f"  listed   {cell}: {', '.join(parts)} ({pending_path} row {row})")
    out += [f"  MISSING  {v.netlist} {gap}, and no row of {pending_path} lists it" for gap in v.gaps]
    return out
