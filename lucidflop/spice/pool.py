"""Run jobs on a local process pool: one run folder per worker, results in job order, a progress bar.

    run_jobs(sweep_point, points, desc="dfxtp_1 setup_rising")   # calls sweep_point(job, run_dir)

Each worker process owns wNN/ in the command's run folder (build/runs/COMMAND-PID-RANDOM/wNN) for as
long as it lives, so two ngspice sessions never share a folder. The executor is a concurrent.futures
one, so that a Dask client's executor can stand in for it later (not built: it stands in
signoff/pending). Workers: the argument, else $LUCIDFLOP_WORKERS, else os.cpu_count(); never more than
there are jobs. workers=1 runs every job in this process.

A job may keep its ngspice session for the jobs that follow on the same worker (kept_session): one
model load a worker and deck for the whole run instead of one a job; with a Pool shared by several
run_jobs calls, for the whole build. Every kept session is closed when its pool closes, in this
process and in each worker.

A Ctrl-C reaches this process alone: the workers ignore SIGINT (and start with it blocked, so that none
sees it before it could ignore it), and the pool ends them by SIGTERM, on which each one kills its
ngspice and exits without a traceback.
"""

from __future__ import annotations

import multiprocessing
import multiprocessing.context
import multiprocessing.util
import os
import signal
import sys
from collections.abc import Callable, Sequence
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path
from typing import Any

from tqdm import tqdm

from .. import runs
from ..errors import LucidflopError
from . import session

_REPR_CHARS = 200
STOP_SIGNALS = {signal.SIGINT, signal.SIGTERM}
STOP_WAIT_S = 10.0
STOPPED_EXIT = 128 + signal.SIGTERM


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


class WorkersError(LucidflopError):
    """A worker count that is not a whole number >= 1 (bad input)."""


def worker_count(workers: int | None = None) -> int:
    if workers is None:
        env = os.environ.get("LUCIDFLOP_WORKERS")
        if env is not None:
            if not env.strip().isdigit() or int(env) < 1:
                raise WorkersError(f"$LUCIDFLOP_WORKERS={env!r} is not a whole number of workers >= 1")
            return int(env)
        cores = os.cpu_count()
        if cores is None:
            raise WorkersError("os.cpu_count() cannot tell the cores: set $LUCIDFLOP_WORKERS")
        return cores
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise WorkersError(f"workers={workers!r} is not a whole number >= 1")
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


_IN_JOB = False


class _Stopped(BaseException):
    """A worker told to stop by SIGTERM while it runs a job."""


def _stop_worker(signum: int, frame: Any) -> None:
    # The kept sessions are dropped, not closed: a close would take their killed ngspice for a failure.
    # Within a job the exception unwinds it first, so that its own clean-up runs (a cache entry's
    # temporary file); a worker between jobs has nothing to clean.
    session.kill_all()
    _KEPT.clear()
    if not _IN_JOB:
        os._exit(STOPPED_EXIT)
    raise _Stopped


class _Worker(multiprocessing.context.SpawnProcess):
    def start(self) -> None:
        # The worker inherits this thread's signal mask through the spawn, so a Ctrl-C waits in it
        # until _init_worker has set it to be ignored.
        old = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
        try:
            super().start()
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, old)


class _Context(multiprocessing.context.SpawnContext):
    """spawn, not fork (the parent may hold threads, tqdm's monitor among them), with every worker kept
    so that an interrupt can end them."""

    def __init__(self) -> None:
        super().__init__()
        self.workers: list[_Worker] = []

    def Process(self, *args: Any, **kwargs: Any) -> _Worker:  # noqa: N802 - the context's own name
        worker = _Worker(*args, **kwargs)
        self.workers.append(worker)
        return worker


def _init_worker(counter: Any, runs_root: str) -> None:
    global _RUN_DIR
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _stop_worker)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, STOP_SIGNALS)
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _RUN_DIR = Path(runs_root) / f"w{index:02d}"
    _RUN_DIR.mkdir(parents=True, exist_ok=True)
    multiprocessing.util.Finalize(None, close_kept, exitpriority=10)


def _call(fn: Callable[[Any, Path], Any], job: Any) -> Any:
    global _IN_JOB
    if _RUN_DIR is None:
        raise LucidflopError("worker started without its run folder")
    try:
        _IN_JOB = True
        try:
            return fn(job, _RUN_DIR)
        finally:
            _IN_JOB = False
    except _Stopped:
        os._exit(STOPPED_EXIT)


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
        self.root = Path(runs_root if runs_root is not None else runs.folder()).resolve()
        self.executor: ProcessPoolExecutor | None = None
        self.context: _Context | None = None

    def __enter__(self) -> Pool:
        if self.workers > 1:
            self.context = _Context()
            counter = self.context.Value("i", 0)
            self.executor = ProcessPoolExecutor(
                max_workers=self.workers, mp_context=self.context, initializer=_init_worker,
                initargs=(counter, str(self.root)))
        return self

    def __exit__(self, exc_type, exc, tb) -> None:
        if self.executor is not None:
            if exc_type is not None and not issubclass(exc_type, Exception):
                # An interrupt: running jobs are not waited for. Their futures are left to the executor,
                # which fails them once it sees the workers end (Python 3.11 raises in its own thread
                # when a future it fails was cancelled here).
                self._stop_workers()
            self.executor.shutdown(wait=True, cancel_futures=True)
            self.executor = None
        elif exc_type is None:
            close_kept()
        else:
            for sess in list(_KEPT.values()):
                sess._stop()
            _KEPT.clear()

    def _stop_workers(self) -> None:
        """SIGTERM to every worker, SIGKILL to one that has not ended STOP_WAIT_S later."""
        started = [w for w in self.context.workers if w.pid is not None]
        for w in started:
            w.terminate()
        for w in started:
            w.join(STOP_WAIT_S)
            if w.is_alive():
                w.kill()
                w.join()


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
    running ones are waited for, and a JobError naming the failed job is raised from its error. An
    interrupt waits for no job: the pool ends its workers.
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
        except Exception:
            for fut in pending:
                fut.cancel()
            if pending:
                wait(pending)
            raise
    return results
