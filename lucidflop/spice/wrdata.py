"""Read the file that ngspice's `wrdata` writes with `set wr_singlescale` and `set wr_vecnames`.

Shape, as ngspice-45 writes it (one header line, one scale column, one column per real vector):

     time            v(q)            v(x1.a_891_413#)
     0.00000000e+00  1.79999999e+00  1.79999986e+00
     2.00000000e-14  1.79999999e+00  1.79999986e+00

The header holds each vector exactly as it was named on the `wrdata` line, so it is checked against
the names asked for. A complex vector (an `ac` plot) writes two columns and fails the column count.
"""

from __future__ import annotations

import re
from collections.abc import Sequence
from pathlib import Path

import numpy as np

from ..errors import LucidflopError

SCALE = "time"
MIN_ROWS = 2  # a waveform needs two time points; one row is what an aborted `tran` leaves
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")  # what %e writes; no nan, inf, 1_0


class WrdataError(LucidflopError):
    """A wrdata file is missing, empty or garbled."""


def check_vectors(vectors: Sequence[str]) -> list[str]:
    """The vector names as a list; they become both the `wrdata` arguments and the header's names."""
    names = list(vectors)
    if not names:
        raise ValueError("no vectors to write")
    for name in names:
        if not name or name != name.strip() or len(name.split()) != 1:
            raise ValueError(f"vector name {name!r} is empty or holds whitespace")
    if SCALE in names:
        raise ValueError(f"{SCALE!r} is the scale column, not a vector to ask for")
    if len(set(names)) != len(names):
        raise ValueError(f"vector names repeat: {names}")
    return names


def read_wrdata(path: Path, vectors: Sequence[str]) -> dict[str, np.ndarray]:
    """{'time': t_s, vector: values} from a wrdata file; keys exactly as in `vectors`.

    Fails on a missing or empty file, a header other than `time` and the vectors in order, a row with
    another column count, a value that is not a finite number, fewer than MIN_ROWS rows, or a time
    column that does not strictly increase.
    """
    names = check_vectors(vectors)
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no wrdata file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as exc:
        raise WrdataError(f"{path}: not text ({exc})") from exc
    lines = text.rstrip().splitlines()
    if not lines:
        raise WrdataError(f"{path}: empty wrdata file")
    header = lines[0].split()
    expected = [SCALE, *names]
    if header != expected:
        raise WrdataError(f"{path}: header {header} is not {expected}")
    ncol = len(expected)
    rows = lines[1:]
    if len(rows) < MIN_ROWS:
        raise WrdataError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} needed")
    row_re = re.compile(rf"[ \t]*{_NUMBER.pattern}(?:[ \t]+{_NUMBER.pattern}){{{ncol - 1}}}[ \t]*")
    if not all(row_re.fullmatch(line) for line in rows):
        _name_the_bad_line(path, rows, ncol)
    data = np.array(" ".join(rows).split(), dtype=float).reshape(len(rows), ncol)
    finite = np.isfinite(data)
    if not finite.all():
        row = int(np.argwhere(~finite)[0][0])
        raise WrdataError(f"{path}: line {row + 2} holds a value that is not finite: {rows[row].strip()!r}")
    t = data[:, 0]
    step = np.diff(t)
    if not (step > 0).all():
        row = int(np.argmax(step <= 0)) + 1
        raise WrdataError(
            f"{path}: time does not increase at line {row + 2} ({t[row - 1]!r} then {t[row]!r})"
        )
    out = {SCALE: t}
    for j, name in enumerate(names, start=1):
        out[name] = data[:, j].copy()
    return out


def _name_the_bad_line(path: Path, rows: list[str], ncol: int) -> None:
    for i, line in enumerate(rows, start=2):
        tok = line.split()
        if len(tok) != ncol:
            raise WrdataError(f"{path}: line {i} has {len(tok)} columns, expected {ncol}: {line.strip()!r}")
        for field in tok:
            if not _NUMBER.fullmatch(field):
                raise WrdataError(f"{path}: line {i} holds {field!r}, not a number")
    raise WrdataError(f"{path}: a data line is garbled")
