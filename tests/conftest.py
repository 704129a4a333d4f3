"""Fixtures that both the unit and the ngspice tests use."""

import errno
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


class _FullFile:
    """A file on a full file system: the write fails as a full disk's does."""

    def __init__(self, f):
        self.f = f

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.f.close()

    def write(self, text):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))


@pytest.fixture
def full_cache(monkeypatch):
    """Every write of a cache entry fails as on a full file system."""
    real = os.fdopen
    monkeypatch.setattr("lucidflop.spice.cache.os.fdopen", lambda fd, *a, **k: _FullFile(real(fd, *a, **k)))
