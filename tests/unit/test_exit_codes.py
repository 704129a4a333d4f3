"""One case for each row of the README's exit-code table that needs no ngspice run (130 is in
tests/ngspice/test_interrupt_plain.py), each message printed once."""

import os
import subprocess
import sys
from pathlib import Path

from lucidflop import cli, kit
from lucidflop.spice.pool import JobError, WorkersError

ROOT = Path(__file__).resolve().parents[2]
DFX = "sky130_fd_sc_hd__dfxtp_1"


def _run(*args, env=None, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "lucidflop.cli", *args], capture_output=True, text=True,
                          env=env, cwd=cwd)


def _one_line(r) -> str:
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    return lines[0]


def test_done_is_0():
    r = _run("cells")
    assert r.returncode == 0 and r.stderr == ""


def test_a_missed_gate_is_1():
    r = _run("pending", "--check", "--path", "tests/cases/pending/gate_arcs")
    assert r.returncode == 1
    assert "accuracy gates never stand on the pending list" in _one_line(r)


def test_an_unknown_cell_is_2():
    r = _run("setup", "nokit", "--arc", "CLK:D", "--edge", "rise")
    assert r.returncode == 2
    assert _one_line(r).startswith("lucidflop: unknown cell nokit")


def test_a_missing_ngspice_is_2(tmp_path):
    env = {**os.environ, "PATH": str(tmp_path)}
    r = _run("setup", DFX, "--arc", "CLK:D", "--edge", "rise", "--netlist", "plain", env=env)
    assert r.returncode == 2
    assert _one_line(r) == "lucidflop: missing tool: ngspice is not on PATH"


def test_estimate_of_records_that_do_not_exist_is_2_and_says_so_once(tmp_path):
    missing = tmp_path / "unseen-plain.json"
    r = _run("estimate", str(missing))
    assert r.returncode == 2
    line = _one_line(r)
    assert line == f"lucidflop: record {missing}: No such file or directory"


def test_a_folder_named_as_an_input_file_is_2(tmp_path):
    r = _run("lib", "--from-figures", str(tmp_path))
    assert r.returncode == 2
    assert str(tmp_path) in _one_line(r)


def test_a_tool_missing_in_a_worker_is_bad_input():
    missing = kit.KitError("missing tool: ngspice is not on PATH")
    job = JobError(0, 2, "job", f"KitError: {missing}")
    job.__cause__ = missing
    assert cli._bad_input(job)
    assert cli._bad_input(WorkersError("workers=0 is not a whole number >= 1"))
    failed = JobError(0, 2, "job", "NgspiceError: ngspice on deck.sp: 'tran' failed")
    failed.__cause__ = RuntimeError("ngspice on deck.sp: 'tran' failed")
    assert not cli._bad_input(failed)


def test_an_error_is_its_own_text_and_an_os_error_names_its_file():
    inner = BrokenPipeError(32, "Broken pipe")
    outer = cli.InputError("ngspice on deck.sp: ngspice exited with return code 3 during 'quit'")
    outer.__cause__ = inner
    assert cli._message(outer) == str(outer)
    assert cli._message(PermissionError(13, "Permission denied", "build/runs")) == "build/runs: Permission denied"


def test_a_bad_option_is_one_line_and_2():
    r = _run("setup", DFX, "--arc", "CLK:D", "--edge", "up")
    assert r.returncode == 2
    assert _one_line(r) == "lucidflop setup: argument --edge: invalid choice: 'up' (choose from 'rise', 'fall')"
