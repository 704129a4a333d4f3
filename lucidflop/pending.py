"""signoff/pending: the one list of what is not met. Rows are `KEY  reason`; # starts a comment line.

Accuracy gates never stand on it: a row whose key is one of signoff's accuracy
checks (reference, arcs, logic, or a liberty item other than a part left out, `.../present`) or a
project gate row (`lucidflop:gate:...`) fails CI. Parts of the specification that are not built yet
stand as `lucidflop:KIND:ITEM` rows of other kinds, each with its reason.
"""

from __future__ import annotations

import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import LucidflopError

PENDING = Path("signoff/pending")
GATE_PATTERNS = (
    "*:reference", "*:reference:*",
    "*:arcs", "*:arcs:*",
    "*:logic", "*:logic:*",
    "*:liberty",
    "lucidflop:gate:*",
)
_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(LucidflopError):
    """The list is missing or holds a row that can't be read, or a row that names an accuracy gate."""


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read(path: Path = PENDING) -> list[Row]:
    if not Path(path).is_file():
        raise PendingError(f"missing {path}")
    rows = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("#"):
            continue
        m = _ROW.match(text)
        if not m:
            raise PendingError(f"{path}:{n}: a row is `KEY  reason`, with a reason: {raw!r}")
        if m.group(1).count(":") < 1:
            raise PendingError(f"{path}:{n}: key {m.group(1)!r} is not NAME:CHECK[:ITEM]")
        rows.append(Row(m.group(1), m.group(2), n))
    keys = [r.key for r in rows]
    dup = sorted({k for k in keys if keys.count(k) > 1})
    if dup:
        raise PendingError(f"{path}: keys listed twice: {', '.join(dup)}")
    return rows


def is_gate(key: str) -> bool:
    if any(fnmatch.fnmatchcase(key, p) for p in GATE_PATTERNS):
        return True
    parts = key.split(":")
    # a liberty item other than a left-out part (CELL/CORNER/present or CORNER/present) is a gate item
    return len(parts) >= 3 and parts[1] == "liberty" and not parts[2].endswith("/present")


def gate_rows(rows: list[Row]) -> list[Row]:
    return [r for r in rows if is_gate(r.key)]


def check(path: Path = PENDING) -> list[Row]:
    rows = read(path)
    bad = gate_rows(rows)
    if bad:
        names = "; ".join(f"line {r.line}: {r.key}" for r in bad)
        raise PendingError(f"{path}: accuracy gates never stand on the pending list: {names}")
    return rows
