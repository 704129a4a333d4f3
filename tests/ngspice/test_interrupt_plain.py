"""A Ctrl-C while ngspice runs, sent to the command's process group as a terminal sends it: every ngspice
and worker ends, the run folder goes, the cache holds only whole entries, and the command says
`lucidflop: interrupted` and exits 130. Each test stops after the first transients (about 10 to 20
CPU-s)."""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from lucidflop.spice import Cache

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[2]
DFX = "sky130_fd_sc_hd__dfxtp_1"
GRACE_POLLS = 100


def _children(pid: int) -> list[int]:
    found = []
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            stat = Path(f"/proc/{entry}/stat").read_text()
        except OSError:
            continue
        if int(stat.rsplit(")", 1)[1].split()[1]) == pid:
            found += [int(entry), *_children(int(entry))]
    return found


def _running(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


def _lines(stderr: str) -> list[str]:
    """stderr as the terminal shows it: each line's text after its last carriage return."""
    return [t for t in (line.rsplit("\r", 1)[-1].strip() for line in stderr.split("\n")) if t]


def _interrupt(tmp_path: Path, args: list[str], logs: list[str]) -> tuple:
    """Start the command, wait until each glob of logs (PID for its pid) names a log that holds a
    wrdata command, send SIGINT to its process group, and return what it left."""
    cache = tmp_path / "cache"
    home = tmp_path / "home"
    home.mkdir()
    env = {**os.environ, "LUCIDFLOP_CACHE": str(cache), "HOME": str(home)}
    proc = subprocess.Popen([sys.executable, "-m", "lucidflop.cli", *args], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        # the command ends by itself within a minute, so a command that never writes a wrdata fails here
        while not all(any("wrdata" in p.read_text(errors="replace") for p in ROOT.glob(g.replace("PID", str(proc.pid))))
                      for g in logs):
            assert proc.poll() is None, proc.stderr.read()
            time.sleep(0.1)
        below = _children(proc.pid)
        os.killpg(proc.pid, signal.SIGINT)
        _, stderr = proc.communicate()
    finally:
        if proc.poll() is None:
            proc.kill()
            proc.wait()
    for _ in range(GRACE_POLLS):  # killed processes leave the process table a little after the signal
        if not any(_running(p) for p in below):
            break
        time.sleep(0.1)
    return proc, stderr, below, cache, home


def _check(proc, stderr, below, cache, home, command):
    assert proc.returncode == 130, stderr
    assert "Traceback" not in stderr
    lines = _lines(stderr)
    assert lines[-1] == "lucidflop: interrupted"
    assert [t for t in lines if t.startswith("lucidflop")] == ["lucidflop: interrupted"]
    assert [p for p in below if _running(p)] == []
    assert list((ROOT / "build/runs").glob(f"{command}-{proc.pid}-*")) == []
    assert list(home.iterdir()) == []
    store = Cache(cache)
    if cache.exists():
        assert [p for p in cache.rglob("*") if p.is_file() and p.suffix != ".json"] == []
        for entry in cache.rglob("*.json"):
            assert store.get(entry.stem) is not None


def test_an_interrupted_setup_ends_ngspice_leaves_no_run_folder_and_exits_130(tmp_path):
    args = ["setup", DFX, "--arc", "CLK:D", "--edge", "fall", "--netlist", "plain",
            "--record", str(tmp_path / "setup.json")]
    result = _interrupt(tmp_path, args, ["build/runs/setup-PID-*/*.log"])
    _check(*result, "setup")
    assert len(result[2]) >= 1  # ngspice was running
    assert not (tmp_path / "setup.json").exists()


def test_an_interrupted_pool_ends_every_worker_and_its_ngspice(tmp_path):
    args = ["check", "start", "--netlist", "plain", "--workers", "2", "--record", str(tmp_path / "start.json")]
    result = _interrupt(tmp_path, args, ["build/runs/check-start-PID-*/w00/*.log",
                                         "build/runs/check-start-PID-*/w01/*.log"])
    _check(*result, "check-start")
    assert len(result[2]) >= 4  # two workers, each with its ngspice
    assert not (tmp_path / "start.json").exists()
