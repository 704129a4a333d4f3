"""Run ids and the short JSON record each command writes (inputs, kit fingerprint, ngspice version,
figures with units in their names). Written to a temporary name and renamed."""

from __future__ import annotations

import hashlib
import json
import os
import tempfile
from datetime import datetime, timezone
from pathlib import Path

from . import __version__
from .errors import LucidflopError


class RecordError(LucidflopError):
    """A record or other output file that cannot be written (a full, read-only or missing folder)."""


def _umask_mode() -> int:
    """The mode a new file gets from the umask (mkstemp's temporary files start at 0600)."""
    mask = os.umask(0)
    os.umask(mask)
    return 0o666 & ~mask


def run_id(command: str, inputs: dict) -> str:
    """COMMAND-<12 hex of the inputs>: the same inputs (kit, netlist, code, arguments) give the same id."""
    digest = hashlib.sha256(json.dumps(inputs, sort_keys=True, default=str).encode()).hexdigest()
    return f"{command}-{digest[:12]}"


def atomic_write(path: Path, text: str) -> None:
    """Write text to a temporary name beside path and rename it: path holds the old text or the new."""
    path = Path(path)
    tmp = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, _umask_mode())
        os.replace(tmp, path)
    except OSError as exc:
        raise RecordError(f"cannot write {path}: {exc.strerror or exc}") from exc
    finally:
        if tmp is not None and os.path.exists(tmp):
            os.unlink(tmp)


def atomic_write_all(files: list[tuple[Path, str]]) -> None:
    """Write every file to a temporary name beside it, then rename them all: a failure while writing
    leaves every path with its old text."""
    temps: list[tuple[str, Path]] = []
    try:
        for path, text in files:
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
            temps.append((tmp, path))
            with os.fdopen(fd, "w", encoding="utf-8", newline="\n") as f:
                f.write(text)
            os.chmod(tmp, _umask_mode())
        for tmp, path in temps:
            os.replace(tmp, path)
    except OSError as exc:
        where = temps[-1][1] if temps else Path(files[0][0])
        raise RecordError(f"cannot write {where}: {exc.strerror or exc}") from exc
    finally:
        for tmp, _ in temps:
            if os.path.exists(tmp):
                os.unlink(tmp)


def write_record(path: Path, command: str, rid: str, inputs: dict, figures: dict, **extra) -> Path:
    record = {
        "run_id": rid,
        "command": command,
        "lucidflop": __version__,
        "written_utc": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        "inputs": inputs,
        "figures": figures,
        **extra,
    }
    atomic_write(path, json.dumps(record, indent=2, sort_keys=True, default=str) + "\n")
    return path
