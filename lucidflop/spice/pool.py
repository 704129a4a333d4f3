"""Run jobs on a local process pool: one run folder per worker, results in job order, a progress bar.

    run_jobs(sweep_point, points, desc="dfxtp_1 setup_rising")   # calls sweep_point(job, run_dir)

Each worker process owns build/runs/wNN/ for as long as it lives, so two ngspice sessions never share
a folder. The executor is a concurrent.futures one, so that a Dask client's executor can stand in for
it later (not built: it stands in signoff/pending). Workers: the argument, else $LUCIDFLOP_WORKERS,
else os.cpu_count(); never more than there are jobs. workers=1 runs every job in this process.

A job may keep its ngspice session for the jobs that follow on the same worker (kept_session): one
model load a worker and deck for the whole run instead of one a job; with a Pool shared by several
run_jobs calls, for the whole build. Every kept session is closed when its pool closes, in this
process and in each worker.
"""

from __future__ import annotations

import multiprocessing
import multiprocessing.util
import os
import sys
from collections.abc import Callable, Sequence
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path
from typing import Any

from tqdm import tqdm

from ..errors import LucidflopError

RUNS_ROOT = Path("build/runs")
_REPR_CHARS = 200


class JobError(LucidflopError):
    """A job raised: names the job (its index and repr) and the error, which is chained as __cause__."""

    def __init__(self, index: int, total: int, job: Any, error: str):
        self.index = index
        self.total = total
        self.job = job
        self.error = error
        text = repr(job)
        if len(text) > _REPR_CHARS:
            text = text[:_REPR_CHARS] + "..."
        super().__init__(f"job {index + 1} of {total} ({text}) failed: {error}")

    def __reduce__(self):
        return (JobError, (self.index, self.total, self.job, self.error))


def worker_count(workers: int | None = None) -> int:
    if workers is None:
        env = os.environ.get("LUCIDFLOP_WORKERS")
        if env is not None:
            if not env.strip().isdigit() or int(env) < 1:
                raise LucidflopError(f"$LUCIDFLOP_WORKERS={env!r} is not a whole number of workers >= 1")
            return int(env)
        cores = os.cpu_count()
        if cores is None:
            raise LucidflopError("os.cpu_count() cannot tell the cores: set $LUCIDFLOP_WORKERS")
        return cores
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise LucidflopError(f"workers={workers!r} is not a whole number >= 1")
    return workers


# Set once in each worker process by _init_worker.
_RUN_DIR: Path | None = None
_KEPT: dict[Any, Any] = {}


def kept_session(key: Any, make: Callable[[], Any]) -> Any:
    """The session kept under key in this process, made by make() on first use. A session whose ngspice
    has ended (after an error) is replaced."""
    s = _KEPT.get(key)
    if s is not None and s.started and s.returncode is not None:
        _KEPT.pop(key)._stop()
        s = None
    if s is None:
        s = _KEPT[key] = make()
    return s


def close_kept() -> None:
    """Close every kept session of this process; the first error raises after all are closed."""
    first = None
    while _KEPT:
        _, s = _KEPT.popitem()
        try:
            s.close()
        except Exception as exc:  # noqa: BLE001 - every session is closed before one error is raised
            first = first or exc
    if first is not None:
        raise first


def _init_worker(counter: Any, runs_root: str) -> None:
    global _RUN_DIR
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _RUN_DIR = Path(runs_root) / f"w{index:02d}"
    _RUN_DIR.mkdir(parents=True, exist_ok=True)
    multiprocessing.util.Finalize(None, close_kept, exitpriority=10)


def _call(fn: Callable[[Any, Path], Any], job: Any) -> Any:
    if _RUN_DIR is None:
        raise LucidflopError("worker started without its run folder")
    return fn(job, _RUN_DIR)


def _describe(exc: BaseException) -> str:
    return f"{type(exc).__name__}: {exc}"


class Pool:
    """A pool that several run_jobs calls share, so that each worker keeps its sessions (kept_session)
    from one call to the next: one model load a worker and deck for a whole build.

        with Pool(workers) as pool:
            run_jobs(fn, jobs, pool=pool)
            run_jobs(fn, more_jobs, pool=pool)

    workers=1 runs in this process; kept sessions are closed when the pool closes."""

    def __init__(self, workers: int | None = None, runs_root: Path | None = None):
        self.workers = worker_count(workers)
        self.root = Path(runs_root if runs_root is not None else RUNS_ROOT).resolve()
        self.executor: ProcessPoolExecutor | None = None

    def __enter__(self) -> Pool:
        if self.workers > 1:
            # spawn, not fork: the parent may hold threads (tqdm's monitor among them).
            ctx = multiprocessing.get_context("spawn")
            counter = ctx.Value("i", 0)
            self.executor = ProcessPoolExecutor(
                max_workers=self.workers, mp_context=ctx, initializer=_init_worker,
                initargs=(counter, str(self.root)))
        return self

    def __exit__(self, exc_type, exc, tb) -> None:
        if self.executor is not None:
            self.executor.shutdown(wait=True, cancel_futures=True)
            self.executor = None
        elif exc_type is None:
            close_kept()
        else:
            for sess in list(_KEPT.values()):
                sess._stop()
            _KEPT.clear()


def run_jobs(
    fn: Callable[[Any, Path], Any],
    jobs: Sequence[Any],
    workers: int | None = None,
    desc: str = "",
    runs_root: Path | None = None,
    pool: Pool | None = None,
) -> list:
    """[fn(job, run_dir) for job in jobs], in job order, on `pool`, or on a pool of its own.

    The first job to raise (in finishing order) stops the run: jobs not yet started are cancelled,
    running ones are waited for, and a JobError naming the failed job is raised from its error.
    fn and the jobs must pickle (fn a module-level function) when workers > 1.
    """
    jobs = list(jobs)
    if not jobs:
        return []
    if pool is None:
        with Pool(min(worker_count(workers), len(jobs)), runs_root) as own:
            return run_jobs(fn, jobs, desc=desc, pool=own)
    results: list[Any] = [None] * len(jobs)
    with tqdm(total=len(jobs), desc=desc, file=sys.stderr, unit="job") as bar:
        if pool.executor is None:
            run_dir = pool.root / "w00"
            run_dir.mkdir(parents=True, exist_ok=True)
            for i, job in enumerate(jobs):
                try:
                    results[i] = fn(job, run_dir)
                except Exception as exc:
                    raise JobError(i, len(jobs), job, _describe(exc)) from exc
                bar.update(1)
            return results
        executor = pool.executor
        index = {executor.submit(_call, fn, job): i for i, job in enumerate(jobs)}
        pending = set(index)
        try:
            while pending:
                done, pending = wait(pending, return_when=FIRST_COMPLETED)
                # Report the failed job of lowest index among those that finished together.
                for fut in sorted(done, key=index.__getitem__):
                    exc = fut.exception()
                    if exc is not None:
                        i = index[fut]
                        raise JobError(i, len(jobs), jobs[i], _describe(exc)) from exc
                for fut in done:
                    results[index[fut]] = fut.result()
                bar.update(len(done))
        finally:
            for fut in pending:
                fut.cancel()
            if pending:
                wait(pending)
    return results
