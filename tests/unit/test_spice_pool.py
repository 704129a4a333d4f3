"""run_jobs: job order, the failing job named, one run folder per worker. No ngspice here.

Job functions are module-level: worker processes are spawned and import this module to find them.
"""

import os
import pickle
import time
from pathlib import Path

import pytest

from lucidflop.errors import LucidflopError
from lucidflop.spice.pool import JobError, Pool, kept_session, run_jobs, worker_count
from lucidflop.spice.session import NgspiceError

POLLS = 4000  # a count of 5 ms polls, so a job that never sees its marker fails instead of hanging


def job(spec, run_dir: Path):
    """spec = (n, action, folder): 'wait' for folder/n.done of another job, 'mark' it, 'fail', 'ngspice'."""
    n, action, folder = spec
    if action == "wait":
        marker = Path(folder) / "mark.done"
        for _ in range(POLLS):
            if marker.exists():
                break
            time.sleep(0.005)
        else:
            raise RuntimeError(f"job {n}: no marker after {POLLS} polls")
    elif action == "mark":
        (Path(folder) / "mark.done").write_text(str(n))
    elif action == "fail":
        raise ValueError(f"probe {n} has no crossing")
    elif action == "ngspice":
        raise NgspiceError("'tran 2p 1.5n' failed: tran simulation(s) aborted", run_dir / "deck.sp")
    (run_dir / f"job{n}.out").write_text(str(os.getpid()))
    return n * 10, run_dir.name, os.getpid()


def test_results_in_job_order_when_jobs_finish_out_of_order(tmp_path):
    # Job 0 can only end after job 1 has run, so they finish in the other order.
    specs = [(0, "wait", str(tmp_path)), (1, "mark", str(tmp_path)), (2, "", ""), (3, "", "")]
    out = run_jobs(job, specs, workers=2, runs_root=tmp_path / "runs")
    assert [r[0] for r in out] == [0, 10, 20, 30]


def test_each_worker_has_its_own_run_folder(tmp_path):
    specs = [(0, "wait", str(tmp_path)), (1, "mark", str(tmp_path))] + [(n, "", "") for n in range(2, 8)]
    out = run_jobs(job, specs, workers=2, runs_root=tmp_path / "runs")
    folders = {}
    for _, name, pid in out:
        folders.setdefault(pid, set()).add(name)
    # Jobs 0 and 1 ran at the same time, so two worker processes took part.
    assert len(folders) == 2
    assert all(len(names) == 1 for names in folders.values())
    assert {n for names in folders.values() for n in names} == {"w00", "w01"}
    for _, name, pid in out:
        assert (tmp_path / "runs" / name).is_dir()


@pytest.mark.parametrize("workers", [1, 2])
def test_failing_job_is_named(tmp_path, workers):
    specs = [(n, "fail" if n == 3 else "", "") for n in range(6)]
    with pytest.raises(JobError, match=r"job 4 of 6 \(\(3, 'fail', ''\)\) failed: ValueError: probe 3") as err:
        run_jobs(job, specs, workers=workers, runs_root=tmp_path / "runs")
    assert isinstance(err.value, LucidflopError)
    assert isinstance(err.value.__cause__, ValueError)


def test_first_of_two_failures_is_named_in_process(tmp_path):
    for first, second in ((2, 4), (4, 2)):
        specs = [(n, "fail" if n in (first, second) else "", "") for n in range(6)]
        with pytest.raises(JobError, match=f"job {min(first, second) + 1} of 6"):
            run_jobs(job, specs, workers=1, runs_root=tmp_path / "runs")


def test_ngspice_error_crosses_the_pool_with_its_deck(tmp_path):
    specs = [(0, "ngspice", ""), (1, "", "")]
    with pytest.raises(JobError, match="deck.sp") as err:
        run_jobs(job, specs, workers=2, runs_root=tmp_path / "runs")
    assert isinstance(err.value.__cause__, NgspiceError)
    assert err.value.__cause__.deck.name == "deck.sp"


def test_in_process_run_uses_w00(tmp_path):
    out = run_jobs(job, [(1, "", ""), (2, "", "")], workers=1, runs_root=tmp_path / "runs")
    assert out == [(10, "w00", os.getpid()), (20, "w00", os.getpid())]


def test_no_jobs(tmp_path):
    assert run_jobs(job, [], workers=2, runs_root=tmp_path / "runs") == []
    assert not (tmp_path / "runs").exists()


def test_worker_count(monkeypatch):
    monkeypatch.delenv("LUCIDFLOP_WORKERS", raising=False)
    assert worker_count() == os.cpu_count()
    monkeypatch.setenv("LUCIDFLOP_WORKERS", "2")
    assert worker_count() == 2
    assert worker_count(3) == 3
    for bad in ("0", "-1", "two", "1.5", ""):
        monkeypatch.setenv("LUCIDFLOP_WORKERS", bad)
        with pytest.raises(LucidflopError, match="LUCIDFLOP_WORKERS"):
            worker_count()
    for bad in (0, -1, 1.5, True):
        with pytest.raises(LucidflopError):
            worker_count(bad)


def test_errors_pickle():
    err = NgspiceError("load failed", Path("run/deck.sp"), Path("run/deck.log"), ["Error on line 3"])
    back = pickle.loads(pickle.dumps(err))
    assert str(back) == str(err) and back.deck == err.deck
    job_err = JobError(0, 1, (0, "fail", ""), "ValueError: x")
    assert str(pickle.loads(pickle.dumps(job_err))) == str(job_err)


class _Kept:
    """A stand-in session: counts how many were made in this process."""
    made = 0

    def __init__(self):
        type(self).made += 1
        self.started, self.returncode, self.closed = True, None, False

    def close(self):
        self.closed = True


def kept_job(_, run_dir: Path):
    s = kept_session("deck", _Kept)
    return os.getpid(), _Kept.made


@pytest.mark.parametrize("workers", [1, 2])
def test_a_shared_pool_keeps_each_workers_session_across_calls(tmp_path, workers):
    with Pool(workers, runs_root=tmp_path) as pool:
        first = run_jobs(kept_job, list(range(4)), pool=pool)
        second = run_jobs(kept_job, list(range(4)), pool=pool)
    pids = {pid for pid, _ in first + second}
    assert len(pids) <= workers
    assert max(made for _, made in first + second) == 1  # one session a worker for both calls
