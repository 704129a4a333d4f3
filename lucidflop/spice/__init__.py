"""Runs: ngspice in pipe mode (one model load per sweep), the result cache and the process pool."""

from .cache import Cache, CacheError, cached_step, canonical_step, sources_digest, step_key
from .pool import JobError, Pool, close_kept, kept_session, run_jobs, worker_count
from .session import NgspiceError, Session, ngspice_version, rss_kb
from .wrdata import WrdataError, read_wrdata

__all__ = [
    "Cache",
    "CacheError",
    "JobError",
    "NgspiceError",
    "Pool",
    "Session",
    "WrdataError",
    "cached_step",
    "canonical_step",
    "close_kept",
    "kept_session",
    "ngspice_version",
    "read_wrdata",
    "rss_kb",
    "run_jobs",
    "sources_digest",
    "step_key",
    "worker_count",
]
