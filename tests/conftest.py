"""Fixtures that both the unit and the ngspice tests use."""

import os
import subprocess
from contextlib import contextmanager
from pathlib import Path

import pytest


@contextmanager
def _read_only(folder: Path):
    # root writes into a folder of mode 555 all the same, but not into one with the immutable flag
    folder = Path(folder)
    folder.chmod(0o555)
    immutable = os.geteuid() == 0
    if immutable:
        subprocess.run(["chattr", "+i", str(folder)], check=True, capture_output=True)
    try:
        try:
            (folder / "probe").write_text("x")
        except OSError:
            pass
        else:
            pytest.fail(f"{folder} stays writable, so there is no read-only folder to test with")
        yield folder
    finally:
        if immutable:
            subprocess.run(["chattr", "-i", str(folder)], check=True, capture_output=True)
        folder.chmod(0o755)


@pytest.fixture
def read_only():
    """read_only(folder): a context in which the folder cannot be written, even by root."""
    return _read_only
