"""Run jobs on a local process pool: one run folder per worker, results in job order, a progress bar.

    run_jobs(sweep_point, points, desc="dfxtp_1 setup_rising")   # calls sweep_point(job, run_dir)

Each worker process owns build/runs/wNN/ for as long as it lives, so two ngspice sessions never share
a folder. The executor is a concurrent.futures one, so that a Dask client's executor can stand in for
it later (not built: it stands in signoff/pending). Workers: the argument, else $LUCIDFLOP_WORKERS,
else os.cpu_count(); never more than there are jobs. workers=1 runs every job in this process.
"""

from __future__ import annotations

import multiprocessing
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


def _init_worker(counter: Any, runs_root: str) -> None:
    global _RUN_DIR
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _RUN_DIR = Path(runs_root) / f"w{index:02d}"
    _RUN_DIR.mkdir(parents=True, exist_ok=True)


def _call(fn: Callable[[Any, Path], Any], job: Any) -> Any:
    if _RUN_DIR is None:
        raise LucidflopError("worker started without its run folder")
    return fn(job, _RUN_DIR)


def _describe(exc: BaseException) -> str:
    return f"{type(exc).__name__}: {exc}"


def run_jobs(
    fn: Callable[[Any, Path], Any],
    jobs: Sequence[Any],
    workers: int | None = None,
    desc: str = "",
    runs_root: Path | None = None,
) -> list:
    """[fn(job, run_dir) for job in jobs], in job order.

    The first job to raise (in finishing order) stops the run: jobs not yet started are cancelled,
    running ones are waited for, and a JobError naming the failed job is raised from its error.
    fn and the jobs must pickle (fn a module-level function) when workers > 1.
    """
    jobs = list(jobs)
    n = min(worker_count(workers), len(jobs))
    if not jobs:
        return []
    root = Path(runs_root if runs_root is not None else RUNS_ROOT).resolve()
    results: list[Any] = [None] * len(jobs)
    with tqdm(total=len(jobs), desc=desc, file=sys.stderr, unit="job") as bar:
        if n == 1:
            run_dir = root / "w00"
            run_dir.mkdir(parents=True, exist_ok=True)
            for i, job in enumerate(jobs):
                try:
                    results[i] = fn(job, run_dir)
                except Exception as exc:
                    raise JobError(i, len(jobs), job, _describe(exc)) from exc
                bar.update(1)
            return results
        # spawn, not fork: the parent may hold threads (tqdm's monitor among them).
        ctx = multiprocessing.get_context("spawn")
        counter = ctx.Value("i", 0)
        executor = ProcessPoolExecutor(
            max_workers=n, mp_context=ctx, initializer=_init_worker, initargs=(counter, str(root))
        )
        try:
            index = {executor.submit(_call, fn, job): i for i, job in enumerate(jobs)}
            pending = set(index)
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
            executor.shutdown(wait=True, cancel_futures=True)
    return results
