"""The note under a solved point whose table its netlist's library leaves out."""

from __future__ import annotations

from pathlib import Path

from . import cells, pending
from .build import library_name
from .errors import LucidflopError


class LeftOutError(LucidflopError):
    """cells.toml leaves a table out of a library and signoff/pending has no row for it."""


def row_keys(cell: str, netlist_kind: str, pin: str, timing_type: str) -> tuple[str, str]:
    """The pending keys that may name the table. dfrtp_4's recovery row names no pin, since RESET_B is
    its only recovery pin."""
    base = f"lucidflop:left_out:{cell}/{netlist_kind}"
    return f"{base}/{pin}/{timing_type}", f"{base}/{timing_type}"


def note(cell: cells.Cell, netlist_kind: str, corner: str, pin: str, related_pin: str, timing_type: str,
         path: Path | None = None) -> str | None:
    """One line naming the library and the pending row that leave the table out, or None where the
    library writes it."""
    why = cell.left_out(netlist_kind, pin, related_pin, timing_type)
    if why is None:
        return None
    path = pending.PENDING if path is None else path
    keys = row_keys(cell.name, netlist_kind, pin, timing_type)
    rows = [r for r in pending.read(path) if r.key in keys]
    if not rows:
        raise LeftOutError(f"lucidflop/cells.toml leaves {cell.name} {related_pin}:{pin} {timing_type} out of the "
                           f"{netlist_kind} library, but {path} has no row {keys[0]}")
    return (f"note: {library_name(netlist_kind, corner)} leaves this table out: {path} row {rows[0].key} "
            f"({why})")
