"""Two identical `setup` commands at once on one empty cache, with HOME an empty folder, then the cache,
the record folder and a full file system that a command cannot write. About 1.5 CPU-min in all."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lucidflop import cli, figures

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[2]
DFX = "sky130_fd_sc_hd__dfxtp_1"
FIGURES = ROOT / "lib/plain/lucidflop_plain_tt_025C_1v80.json"
SETUP = ["setup", DFX, "--arc", "CLK:D", "--edge", "fall", "--netlist", "plain"]
TOLERANCE_PS = 0.1


def _start(record: Path, cache: Path, home: Path) -> subprocess.Popen:
    env = {**os.environ, "LUCIDFLOP_CACHE": str(cache), "HOME": str(home)}
    return subprocess.Popen([sys.executable, "-m", "lucidflop.cli", *SETUP, "--record", str(record)], cwd=ROOT,
                            env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def _lucidflop_lines(stderr: str) -> list[str]:
    shown = (line.rsplit("\r", 1)[-1].strip() for line in stderr.split("\n"))
    return [t for t in shown if t.startswith("lucidflop")]


def _committed_ps() -> float:
    fig = figures.read(FIGURES)
    found = [r["value_ps"] for r in figures.of(fig, "constraint", DFX)
             if (r["pin"], r["timing_type"], r["table"], r["related_ns"], r["constrained_ns"])
             == ("D", "setup_rising", "fall_constraint", 0.01, 0.01)]
    assert len(found) == 1, found
    return found[0]


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """The two commands, started together on one empty cache."""
    folder = tmp_path_factory.mktemp("both")
    home = folder / "home"
    home.mkdir()
    procs = [_start(folder / f"setup{i}.json", folder / "cache", home) for i in (1, 2)]
    done = [(p, *p.communicate()) for p in procs]
    return folder, home, done


def test_two_setups_at_once_both_pass_with_the_committed_value(both):
    folder, _, done = both
    for proc, _, err in done:
        assert proc.returncode == 0, err
    values = [json.loads((folder / f"setup{i}.json").read_text())["figures"]["setup_ps"] for i in (1, 2)]
    assert values[0] == values[1]
    assert abs(values[0] - _committed_ps()) <= TOLERANCE_PS


def test_two_setups_at_once_leave_home_empty_and_no_run_folder(both):
    _, home, done = both
    assert list(home.iterdir()) == []
    for proc, _, _ in done:
        assert list((ROOT / "build/runs").glob(f"setup-{proc.pid}-*")) == []


def test_a_record_folder_that_cannot_be_written_is_one_line_and_exit_1(both, read_only):
    folder, home, _ = both
    records = folder / "records"
    records.mkdir()
    with read_only(records):
        proc = _start(records / "setup.json", folder / "cache", home)  # every step from the cache
        _, err = proc.communicate()
    assert proc.returncode == 1 and "Traceback" not in err
    lines = _lucidflop_lines(err)
    assert len(lines) == 1 and lines[0].startswith(f"lucidflop: cannot write {records / 'setup.json'}: ")
    assert list(records.iterdir()) == []


def test_a_read_only_cache_is_one_line_and_exit_1(tmp_path, read_only):
    cache = tmp_path / "cache"
    cache.mkdir()
    home = tmp_path / "home"
    home.mkdir()
    with read_only(cache):
        proc = _start(tmp_path / "setup.json", cache, home)
        _, err = proc.communicate()
    assert proc.returncode == 1 and "Traceback" not in err
    lines = _lucidflop_lines(err)
    assert len(lines) == 1 and lines[0].startswith(f"lucidflop: cannot write cache entry {cache}/"), err
    assert list(cache.iterdir()) == [] and not (tmp_path / "setup.json").exists()
    assert list((ROOT / "build/runs").glob(f"setup-{proc.pid}-*")) == []


def test_a_full_cache_is_one_line_and_exit_1(tmp_path, monkeypatch, capsys, full_cache):
    monkeypatch.setenv("LUCIDFLOP_CACHE", str(tmp_path / "cache"))
    monkeypatch.chdir(ROOT)
    code = cli.main([*SETUP, "--record", str(tmp_path / "setup.json")])
    err = capsys.readouterr().err
    assert code == 1 and "Traceback" not in err
    lines = _lucidflop_lines(err)
    assert len(lines) == 1 and lines[0].startswith(f"lucidflop: cannot write cache entry {tmp_path / 'cache'}/")
    assert lines[0].endswith(": No space left on device")
    assert [p for p in (tmp_path / "cache").rglob("*") if p.is_file()] == []
    assert list((ROOT / "build/runs").glob(f"setup-{os.getpid()}-*")) == []
