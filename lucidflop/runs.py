"""Run folders: each command has its own under build/runs, removed when it ends unless it failed.

The command line calls begin() and end(); a process that never calls end() (a test, a benchmark) has
its folder removed when it exits.
"""

from __future__ import annotations

import atexit
import os
import secrets
import shutil
from pathlib import Path

RUNS_ROOT = Path("build/runs")

_command = "run"
_folder: Path | None = None


def begin(command: str) -> None:
    """Name the command whose run folder folder() makes next; a folder not ended before is removed."""
    global _command
    end(keep=False)
    _command = command


def folder() -> Path:
    """This command's own run folder, build/runs/COMMAND-PID-RANDOM, made on first use.

    The pid and the random part keep two commands of one project apart, also two started at once from
    two machines that share the folder."""
    global _folder
    if _folder is None:
        while True:
            path = RUNS_ROOT / f"{_command}-{os.getpid()}-{secrets.token_hex(3)}"
            try:
                path.mkdir(parents=True)
            except FileExistsError:
                continue
            _folder = path
            break
    return _folder


@atexit.register
def _at_exit() -> None:
    end(keep=False)


def named_in(text: str) -> bool:
    """True when text names this command's run folder or a file in it."""
    if _folder is None:
        return False
    return str(_folder) in text or str(_folder.resolve()) in text


def end(keep: bool) -> Path | None:
    """Remove this command's run folder, or keep it and return it."""
    global _folder
    path, _folder = _folder, None
    if path is None or not path.exists():
        return None
    if keep:
        return path
    shutil.rmtree(path, ignore_errors=True)
    return None
