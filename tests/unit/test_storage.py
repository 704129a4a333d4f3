"""Cache entries, records and run folders on a full or read-only file system, two commands at once, and
the pool's workers on an interrupt. No ngspice here."""

import errno
import json
import os
import signal
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import pytest

from lucidflop import records, runs
from lucidflop.spice import Cache, CacheError, Pool, run_jobs
from lucidflop.spice.pool import STOPPED_EXIT

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "lib/plain/lucidflop_plain_tt_025C_1v80.lib"
NO_FLOP = ROOT / "tests/cases/mapping/no_flop.lib"
REGISTERS = ROOT / "tests/cases/mapping/registers.v"
KEY = Cache.key(text="deck", ngspice="ngspice-45", kit="k", measure="m", readout="r")
VALUE = {"clk_q_ps": 211.7, "states": [1.5, 2.5] * 400}  # a few kB, so a write takes several blocks


def _files(folder: Path) -> list[str]:
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.is_file())


# -- cache -----------------------------------------------------------------------------------------

def test_a_full_cache_raises_one_line_naming_the_entry_and_leaves_nothing(tmp_path, full_cache):
    cache = Cache(tmp_path)
    with pytest.raises(CacheError) as caught:
        cache.put(KEY, VALUE)
    text = str(caught.value)
    assert text == f"cannot write cache entry {cache.path(KEY)}: No space left on device"
    assert _files(tmp_path) == []


def test_a_read_only_cache_raises_one_line_and_a_hit_still_reads(tmp_path, read_only):
    cache = Cache(tmp_path / "cache")
    other = Cache.key(text="deck 2", ngspice="ngspice-45", kit="k", measure="m", readout="r")
    cache.put(KEY, VALUE)
    with read_only(cache.path(KEY).parent), read_only(cache.root):
        assert cache.get(KEY) == VALUE
        denied = r"cannot write cache entry .*: (Permission denied|Operation not permitted)"
        with pytest.raises(CacheError, match=denied):
            cache.put(other, VALUE)
        with pytest.raises(CacheError, match="cannot write cache entry"):
            cache.put(KEY, VALUE)
    assert _files(cache.root) == [str(cache.path(KEY).relative_to(cache.root))]


def _store(root: str, times: int) -> int:
    cache = Cache(Path(root))
    for _ in range(times):
        cache.put(KEY, VALUE)
    return times


def test_two_writers_of_one_key_both_succeed_and_a_reader_sees_whole_entries(tmp_path):
    cache = Cache(tmp_path)
    with ProcessPoolExecutor(max_workers=2, mp_context=get_context("spawn")) as pool:
        writers = [pool.submit(_store, str(tmp_path), 300) for _ in range(2)]
        reads = 0
        while not all(w.done() for w in writers):
            hit = cache.get(KEY)  # a half-written entry would raise here
            if hit is not None:
                assert hit == VALUE
                reads += 1
        assert [w.result() for w in writers] == [300, 300]
    assert reads > 0
    assert _files(tmp_path) == [str(cache.path(KEY).relative_to(tmp_path))]


# -- records ---------------------------------------------------------------------------------------

def test_a_record_in_a_read_only_folder_raises_one_line_and_writes_nothing(tmp_path, read_only):
    folder = tmp_path / "records"
    folder.mkdir()
    path = folder / "setup-0.json"
    with read_only(folder):
        with pytest.raises(records.RecordError, match=f"cannot write {path}: "):
            records.write_record(path, "setup", "setup-0", {"a": 1}, {"setup_ps": 35.8})
    assert list(folder.iterdir()) == []


def test_a_record_over_an_old_one_is_whole_or_untouched(tmp_path, monkeypatch):
    path = tmp_path / "setup-0.json"
    records.write_record(path, "setup", "setup-0", {"a": 1}, {"setup_ps": 35.8})
    old = path.read_text()

    def refuse(src, dst):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr("lucidflop.records.os.replace", refuse)
    with pytest.raises(records.RecordError, match="No space left on device"):
        records.write_record(path, "setup", "setup-0", {"a": 1}, {"setup_ps": 99.9})
    assert path.read_text() == old and list(tmp_path.iterdir()) == [path]
    assert json.loads(old)["figures"] == {"setup_ps": 35.8}


# -- run folders -----------------------------------------------------------------------------------

def test_each_command_has_its_own_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    runs.begin("setup")
    first = runs.folder()
    assert runs.folder() == first and first.is_dir()
    assert first.parent == Path("build/runs") and first.name.startswith(f"setup-{os.getpid()}-")
    runs.begin("setup")
    second = runs.folder()
    assert second != first and second.is_dir() and not first.exists()
    assert runs.named_in(f"ngspice on {second.resolve()}/setup.sp: 'tran' failed")
    assert not runs.named_in(f"ngspice on {first}/setup.sp: 'tran' failed")
    assert runs.end(keep=True) == second and second.is_dir()
    runs.begin("setup")
    third = runs.folder()
    assert runs.end(keep=False) is None and not third.exists()
    assert runs.end(keep=False) is None  # nothing made, nothing to remove


def test_check_mapping_leaves_home_empty_and_no_run_folder(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    env = {**os.environ, "HOME": str(home)}
    r = subprocess.run([sys.executable, "-m", "lucidflop.cli", "check", "mapping", "--lib", str(LIBERTY),
                        "--design", str(REGISTERS)], capture_output=True, text=True, env=env, cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    assert list(home.iterdir()) == []
    assert list((tmp_path / "build/runs").iterdir()) == []


def test_a_read_only_runs_folder_is_one_line_and_exit_1(tmp_path, read_only):
    folder = tmp_path / "build/runs"
    folder.mkdir(parents=True)
    with read_only(folder):
        r = subprocess.run([sys.executable, "-m", "lucidflop.cli", "check", "mapping", "--lib", str(LIBERTY),
                            "--design", str(REGISTERS)], capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 1
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("lucidflop: build/runs/check-mapping-"), r.stderr
    assert lines[0].endswith((": Permission denied", ": Operation not permitted"))


def test_a_failed_mapping_keeps_the_run_folder_its_message_names(tmp_path):
    r = subprocess.run([sys.executable, "-m", "lucidflop.cli", "check", "mapping", "--lib", str(NO_FLOP),
                        "--design", str(REGISTERS)], capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 1
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "unmapped flop $_DFF_P_" in lines[0]
    kept = list((tmp_path / "build/runs").iterdir())
    assert len(kept) == 1 and kept[0].name.startswith("check-mapping-")
    assert f"(log build/runs/{kept[0].name}/no_flop/yosys.log)" in lines[0]
    assert (kept[0] / "no_flop/yosys.log").is_file()


# -- the pool on an interrupt ----------------------------------------------------------------------

def _slow(n: int, run_dir: Path) -> int:
    try:
        (run_dir / f"job{n}.started").write_text("")
        time.sleep(60)
        (run_dir / f"job{n}.done").write_text("")
    finally:
        (run_dir / f"job{n}.unwound").write_text("")
    return n


def test_an_interrupt_ends_the_workers_at_once_and_each_unwinds_its_job(tmp_path, capfd):
    # the interrupt comes once both workers are inside their jobs, looked for every 0.1 s, at most 600 times
    looks = iter(range(600))

    def interrupt_once_started(signum, frame):
        if len(list(tmp_path.rglob("*.started"))) >= 2 or next(looks, None) is None:
            raise KeyboardInterrupt
        signal.setitimer(signal.ITIMER_REAL, 0.1)

    previous = signal.signal(signal.SIGALRM, interrupt_once_started)
    pool = Pool(2, runs_root=tmp_path)
    try:
        with pytest.raises(KeyboardInterrupt), pool:
            signal.setitimer(signal.ITIMER_REAL, 0.1)
            run_jobs(_slow, [1, 2, 3, 4], pool=pool)
    finally:
        signal.setitimer(signal.ITIMER_REAL, 0)
        signal.signal(signal.SIGALRM, previous)
    assert list(tmp_path.rglob("*.done")) == []  # no job ran to its end
    assert [w.exitcode for w in pool.context.workers] == [STOPPED_EXIT, STOPPED_EXIT]
    assert sorted(p.name for p in tmp_path.rglob("*.unwound")) == ["job1.unwound", "job2.unwound"]
    err = capfd.readouterr().err
    assert "Traceback" not in err and "Error" not in err


def test_a_failed_ngspice_keeps_the_run_folder_its_message_names(tmp_path):
    # an ngspice that gives its version and fails on the first command
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text('#!/bin/sh\n[ "$1" = "-v" ] && { echo "** ngspice-45 : Circuit level simulation program"; exit 0; }\n'
                    "exit 3\n")
    fake.chmod(0o755)
    env = {**os.environ, "PATH": f"{bin_dir}:{os.environ['PATH']}", "LUCIDFLOP_CACHE": str(tmp_path / "cache")}
    r = subprocess.run([sys.executable, "-m", "lucidflop.cli", "setup", "sky130_fd_sc_hd__dfxtp_1", "--arc", "CLK:D",
                        "--edge", "rise", "--netlist", "plain"], capture_output=True, text=True, env=env,
                       cwd=tmp_path)
    assert r.returncode == 1 and "Traceback" not in r.stderr
    kept = list((tmp_path / "build/runs").iterdir())
    assert len(kept) == 1 and kept[0].name.startswith("setup-")
    assert f"ngspice on build/runs/{kept[0].name}/" in r.stderr and "return code 3" in r.stderr
    assert (kept[0] / "home").is_dir()
