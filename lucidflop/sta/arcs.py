"""The timing groups that a library writes for a cell, held against the arcs that cells.toml gives it."""

from __future__ import annotations

import re
from pathlib import Path

from .. import cells
from ..liberty.parse import Group, find_cell_text, read_text

Key = tuple[str, str, str]  # (pin, related_pin, timing_type)
SPLIT = {"positive_unate", "negative_unate"}
_CELL = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)', re.M)


def written(cell: Group) -> dict[Key, set[str | None]]:
    """The timing_sense values of the timing groups of each (pin, related_pin, timing_type)."""
    found: dict[Key, set[str | None]] = {}
    for pin in cell.subgroups("pin"):
        for timing in pin.subgroups("timing"):
            kind = timing.simple("timing_type") or "combinational"
            sense = timing.simple("timing_sense")
            for name in pin.args:
                for related in (timing.simple("related_pin") or "").split():
                    found.setdefault((name, related, kind), set()).add(sense)
    return found


def sense_gap(arc: cells.Arc, senses: set[str | None]) -> str | None:
    """What the groups of a delay arc lack, or None. A non-unate arc may be one non_unate group or a
    positive_unate and a negative_unate group, as the kit writes its combinational cells."""
    if None in senses:
        return None
    if arc.timing_sense == "non_unate":
        if "non_unate" in senses or SPLIT <= senses:
            return None
        return f"only the {', '.join(sorted(senses))} group of a non_unate arc"
    if arc.timing_sense in senses:
        return None
    return f"written {', '.join(sorted(senses))} where the catalogue gives {arc.timing_sense}"


def lacking(cell: cells.Cell, found: dict[Key, set[str | None]] | None) -> list[tuple[cells.Arc, str]]:
    """Each arc of the catalogue cell that the library does not cover, with what is wrong; found is None
    for a cell the library lacks."""
    gaps = []
    for arc in cell.arcs:
        key = (arc.pin, arc.related_pin, arc.timing_type)
        if found is None:
            gaps.append((arc, "no cell group"))
        elif key not in found:
            gaps.append((arc, "no timing group"))
        elif not arc.is_constraint:
            gap = sense_gap(arc, found[key])
            if gap:
                gaps.append((arc, gap))
    return gaps


def uncapacitated(cell: cells.Cell, group: Group) -> list[str]:
    """Input pins of the catalogue cell with no capacitance in the library's cell group."""
    have = {name for pin in group.subgroups("pin") for name in pin.args
            if pin.simple("capacitance") is not None
            or (pin.simple("rise_capacitance") is not None and pin.simple("fall_capacitance") is not None)}
    return [pin for pin in cell.inputs if pin not in have]


class Library:
    """One Liberty file, each cell group parsed when first asked for; the kit's 12 MB library is never
    parsed whole."""

    def __init__(self, path: Path):
        self.path = Path(path)
        self.text = read_text(path)
        self.names = set(_CELL.findall(self.text))
        self.groups: dict[str, Group] = {}

    def cell(self, name: str) -> Group | None:
        if name not in self.names:
            return None
        if name not in self.groups:
            self.groups[name] = find_cell_text(self.text, name, str(self.path))
        return self.groups[name]
