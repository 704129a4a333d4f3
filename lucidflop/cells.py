"""The cell catalogue (cells.toml): pins and roles, functions, state group, arcs and their criteria."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import LucidflopError

CATALOGUE = Path(__file__).with_name("cells.toml")

ROLES = {"clock", "data", "scan_in", "scan_enable", "enable", "async", "gate", "output"}
STATE_GROUPS = {"ff", "latch", "statetable", "combinational"}
CRITERIA = {"ff_pushout", "q_still", "latch_dq", "gclk_pulse", "gclk_low"}
DELAY_TYPES = {"rising_edge", "falling_edge", "combinational", "clear", "preset"}
CONSTRAINT_TYPES = {
    "setup_rising", "hold_rising", "setup_falling", "hold_falling",
    "recovery_rising", "removal_rising", "min_pulse_width",
}
SENSES = {"positive_unate", "negative_unate", "non_unate"}
STATUSES = {"built", "planned"}

_CELL_KEYS = {
    "status", "state_group", "step", "pins", "ff", "latch", "statetable", "functions", "arcs",
    "test_cell", "clock_gating_integrated_cell", "pg_pins",
}
_ARC_KEYS = {
    "pin", "related_pin", "timing_type", "timing_sense", "criterion", "also", "status", "step",
    "side_states", "left_out",
}


class CatalogueError(LucidflopError):
    """Unknown cell or arc, or a catalogue entry that breaks the schema."""


@dataclass(frozen=True)
class Arc:
    pin: str  # Liberty pin group that holds the timing group (output for delays, constrained pin)
    related_pin: str
    timing_type: str
    timing_sense: str | None = None
    criterion: str | None = None
    also: str | None = None  # a second criterion whose larger constraint is written (design review S4)
    status: str = "planned"
    step: int | None = None
    side_states: str | None = None
    left_out: tuple[tuple[str, str], ...] = ()  # (netlist kind, why): measured, but not written there

    @property
    def is_constraint(self) -> bool:
        return self.timing_type in CONSTRAINT_TYPES

    @property
    def name(self) -> str:
        return f"{self.related_pin}:{self.pin}" if self.is_constraint else f"{self.related_pin}->{self.pin}"


@dataclass(frozen=True)
class Cell:
    name: str
    state_group: str
    status: str
    step: int | None
    pins: dict[str, str]
    functions: dict[str, str]
    arcs: tuple[Arc, ...]
    pg_pins: tuple[dict, ...]
    degrade_pct: float
    ff: dict | None = None
    latch: dict | None = None
    statetable: dict | None = None
    test_cell: bool = False
    clock_gating_integrated_cell: str | None = None
    extra: dict = field(default_factory=dict)

    @property
    def inputs(self) -> list[str]:
        return [p for p, r in self.pins.items() if r != "output"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, r in self.pins.items() if r == "output"]

    def pin_of_role(self, role: str) -> str:
        found = [p for p, r in self.pins.items() if r == role]
        if len(found) != 1:
            raise CatalogueError(f"{self.name} has {len(found)} pins of role {role}")
        return found[0]

    def arc(self, related: str, constrained: str, kind: str = "setup") -> Arc:
        """The constraint arc RELATED:CONSTRAINED of the given kind (setup, hold, recovery, removal)."""
        for a in self.arcs:
            if a.related_pin == related and a.pin == constrained and a.timing_type.startswith(kind):
                return a
        have = sorted({f"{a.related_pin}:{a.pin}" for a in self.arcs if a.is_constraint})
        raise CatalogueError(
            f"{self.name} has no {kind} arc {related}:{constrained}; its constraint arcs: {', '.join(have)}"
        )

    def left_out(self, netlist_kind: str, pin: str, related_pin: str, timing_type: str) -> str | None:
        """Why a built table is not written to the library of this netlist, or None."""
        for a in self.arcs:
            if (a.pin, a.related_pin, a.timing_type) == (pin, related_pin, timing_type):
                return dict(a.left_out).get(netlist_kind)
        return None

    def delay_arcs(self) -> list[Arc]:
        return [a for a in self.arcs if not a.is_constraint]


def _check(cond: bool, msg: str) -> None:
    if not cond:
        raise CatalogueError(msg)


def _parse_cell(name: str, raw: dict, defaults: dict) -> Cell:
    unknown = set(raw) - _CELL_KEYS
    _check(not unknown, f"{name}: unknown keys {sorted(unknown)}")
    for key in ("state_group", "pins", "functions", "arcs"):
        _check(key in raw, f"{name}: missing {key}")
    group = raw["state_group"]
    _check(group in STATE_GROUPS, f"{name}: state_group {group!r} not in {sorted(STATE_GROUPS)}")
    status = raw.get("status", "planned")
    _check(status in STATUSES, f"{name}: status {status!r}")
    pins = dict(raw["pins"])
    for p, role in pins.items():
        _check(role in ROLES, f"{name}: pin {p} has role {role!r} not in {sorted(ROLES)}")
    _check(any(r == "output" for r in pins.values()), f"{name}: no output pin")
    for out in raw["functions"]:
        _check(pins.get(out) == "output", f"{name}: function for {out}, which is no output")
    needs = {"ff": "ff", "latch": "latch", "statetable": "statetable"}
    if group in needs:
        _check(needs[group] in raw, f"{name}: state group {group} needs a [{needs[group]}] entry")
    arcs = []
    for a in raw["arcs"]:
        unknown = set(a) - _ARC_KEYS
        _check(not unknown, f"{name}: arc with unknown keys {sorted(unknown)}")
        left = a.get("left_out", {})
        _check(isinstance(left, dict) and all(isinstance(v, str) and v for v in left.values()),
               f"{name}: left_out maps a netlist kind to its reason")
        arc = Arc(**{**a, "left_out": tuple(sorted(left.items()))})
        _check(arc.pin in pins and arc.related_pin in pins, f"{name}: arc {arc.name} names a pin it lacks")
        _check(
            arc.timing_type in DELAY_TYPES | CONSTRAINT_TYPES,
            f"{name}: arc {arc.name} has timing_type {arc.timing_type!r}",
        )
        if arc.is_constraint:
            _check(arc.criterion in CRITERIA, f"{name}: constraint {arc.name} needs a criterion")
            _check(arc.also is None or arc.also in CRITERIA, f"{name}: {arc.name} also={arc.also!r}")
        else:
            _check(arc.timing_sense in SENSES, f"{name}: delay arc {arc.name} needs a timing_sense")
        _check(arc.status in STATUSES, f"{name}: arc {arc.name} status {arc.status!r}")
        _check(
            arc.status == "built" or arc.step is not None or raw.get("step") is not None,
            f"{name}: planned arc {arc.name} names no build step",
        )
        arcs.append(arc)
    return Cell(
        name=name,
        state_group=group,
        status=status,
        step=raw.get("step"),
        pins=pins,
        functions=dict(raw["functions"]),
        arcs=tuple(arcs),
        pg_pins=tuple(raw.get("pg_pins", defaults["pg_pins"])),
        degrade_pct=float(defaults["degrade_pct"]),
        ff=raw.get("ff"),
        latch=raw.get("latch"),
        statetable=raw.get("statetable"),
        test_cell=bool(raw.get("test_cell", False)),
        clock_gating_integrated_cell=raw.get("clock_gating_integrated_cell"),
    )


def load(path: Path = CATALOGUE) -> dict[str, Cell]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError as e:
        raise CatalogueError(f"missing catalogue {path}") from e
    except tomllib.TOMLDecodeError as e:
        raise CatalogueError(f"garbled catalogue {path}: {e}") from e
    _check("defaults" in data and "cell" in data, f"{path}: needs [defaults] and [cell.*]")
    return {name: _parse_cell(name, raw, data["defaults"]) for name, raw in data["cell"].items()}


def get(name: str, path: Path = CATALOGUE) -> Cell:
    cells = load(path)
    if name not in cells:
        raise CatalogueError(f"unknown cell {name}: the catalogue has {len(cells)} cells (lucidflop cells)")
    return cells[name]


def parse_arc(text: str) -> tuple[str, str]:
    """`CLK:D` -> ("CLK", "D")."""
    parts = text.split(":")
    if len(parts) != 2 or not all(parts):
        raise CatalogueError(f"--arc {text!r}: write RELATED:CONSTRAINED, e.g. CLK:D")
    return parts[0], parts[1]
