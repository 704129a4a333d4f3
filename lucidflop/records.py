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


def run_id(command: str, inputs: dict) -> str:
    """COMMAND-<12 hex of the inputs>: the same inputs (kit, netlist, code, arguments) give the same id."""
    digest = hashlib.sha256(json.dumps(inputs, sort_keys=True, default=str).encode()).hexdigest()
    return f"{command}-{digest[:12]}"


def atomic_write(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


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
