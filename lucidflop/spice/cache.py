"""The result cache: one JSON file of measured numbers per ngspice step.

Key: sha256 over named parts (Method, Result cache; design review S3 and T4):
    text      the canonical step: deck text, commands and vectors, each file path replaced by the
              sha256 of that file's content, so a copy of the project in another folder hits and a new
              extraction misses (an MC step holds its `setseed N`)
    ngspice   ngspice_version(), e.g. 'ngspice-45'
    kit       the model fingerprint (sha256 of every model file that the corner's section reads)
    measure   sha256 of the readout source and the thresholds (a changed crossing rule misses)
    readout   the readout that turned the waveforms into numbers, with its arguments (a hold probe
              and a setup probe can send the very same step and read it differently)
Value: the step's measured numbers, never a waveform. Entries live in $LUCIDFLOP_CACHE, else
build/cache, as KEY[:2]/KEY.json, written to a temporary name in the same folder and renamed, so that
a reader sees a whole entry or none, and two commands that store one key at once both succeed (the
later rename wins, with the same numbers).
"""

from __future__ import annotations

import hashlib
import json
import math
import os
import re
import stat
import tempfile
from collections.abc import Callable, Sequence
from pathlib import Path
from typing import Any

import numpy as np

from .. import kit
from ..errors import LucidflopError
from .session import SETUP_COMMANDS

KEY_PARTS = ("text", "ngspice", "kit", "measure", "readout")
MAX_LIST_NUMBERS = 1000  # a list longer than this is a waveform, which the cache does not hold
_KEY = re.compile(r"[0-9a-f]{64}")

# Deck lines that name a file: .lib, .include, .incl, .inc
_DECK_FILE = re.compile(r"^(\s*\.(?:lib|include|incl|inc))(\s+)(.*)$", re.IGNORECASE)
# A whole command word that starts with '/', quoted or bare
_COMMAND_PATH = re.compile(r"""(?<!\S)(["']?)(/[^\s"']*)\1(?!\S)""")

_digests: dict[tuple[str, int, int], str] = {}


class CacheError(LucidflopError):
    """A garbled or unreadable cache entry, one that cannot be written, a key without its parts, or a
    value that is not measured numbers."""


def sources_digest(paths: Sequence[Path]) -> str:
    """sha256 over the contents of the files, in sorted path order (each content length-prefixed)."""
    if not paths:
        raise CacheError("sources_digest of no files")
    h = hashlib.sha256()
    for path in sorted((Path(p) for p in paths), key=str):
        try:
            data = path.read_bytes()
        except OSError as exc:
            raise CacheError(f"cannot read {path} for its digest: {exc}") from exc
        h.update(len(data).to_bytes(8, "big"))
        h.update(data)
    return h.hexdigest()


def _check_value(value: Any, where: str) -> None:
    """A dict of str -> number, string or (nested) list of those; lists of at most 1000 numbers."""
    if not isinstance(value, dict):
        raise CacheError(f"{where}: a cache value is a dict of measured numbers, not {type(value).__name__}")
    if not value:
        raise CacheError(f"{where}: an empty dict holds no measured number")
    for name, item in value.items():
        if not isinstance(name, str):
            raise CacheError(f"{where}: key {name!r} is not a string")
        _check_item(item, f"{where}[{name!r}]")
        if isinstance(item, list):
            n = _count(item)
            if n > MAX_LIST_NUMBERS:
                raise CacheError(
                    f"{where}[{name!r}]: {n} numbers, more than {MAX_LIST_NUMBERS}: waveforms are not cached"
                )


def _check_item(item: Any, where: str) -> None:
    if isinstance(item, np.ndarray):
        raise CacheError(f"{where}: a numpy array; store measured numbers as floats or short lists")
    if isinstance(item, str | bool | int):
        return
    if isinstance(item, float):
        if not math.isfinite(item):
            raise CacheError(f"{where}: {item!r} is not a measured number")
        return
    if isinstance(item, list):
        for i, sub in enumerate(item):
            _check_item(sub, f"{where}[{i}]")
        return
    raise CacheError(f"{where}: {type(item).__name__} is not a float, int, string or list of those")


def _count(item: Any) -> int:
    return sum(_count(sub) for sub in item) if isinstance(item, list) else 1


class Cache:
    def __init__(self, root: Path | None = None):
        if root is None:
            env = os.environ.get("LUCIDFLOP_CACHE")
            root = Path(env) if env else Path("build/cache")
        self.root = Path(root)

    @classmethod
    def of_project(cls, project: Path) -> Cache:
        """$LUCIDFLOP_CACHE, else the project's build/cache."""
        env = os.environ.get("LUCIDFLOP_CACHE")
        return cls(Path(env) if env else Path(project) / "build/cache")

    @staticmethod
    def key(**parts: str) -> str:
        """sha256 over the sorted named parts: exactly KEY_PARTS, each non-empty."""
        missing = [p for p in KEY_PARTS if p not in parts]
        if missing:
            raise CacheError(f"cache key without {missing}: it needs {list(KEY_PARTS)}")
        unknown = sorted(set(parts) - set(KEY_PARTS))
        if unknown:
            raise CacheError(f"cache key parts {unknown} are not among {list(KEY_PARTS)}")
        for name, text in parts.items():
            if not isinstance(text, str) or not text:
                raise CacheError(f"cache key part {name!r} must be a non-empty string, not {text!r}")
        blob = json.dumps(sorted(parts.items()), ensure_ascii=False, separators=(",", ":"))
        return hashlib.sha256(blob.encode("utf-8")).hexdigest()

    def path(self, key: str) -> Path:
        if not _KEY.fullmatch(key):
            raise CacheError(f"{key!r} is not a sha256 cache key")
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        """The stored value, or None when there is no entry. A garbled entry raises naming its file."""
        path = self.path(key)
        try:
            if not path.is_file():
                return None
            entry = json.loads(path.read_text(encoding="utf-8"))
        except (UnicodeDecodeError, json.JSONDecodeError) as exc:
            raise CacheError(f"garbled cache entry {path}: {exc}") from exc
        except OSError as exc:
            raise CacheError(f"cannot read cache entry {path}: {exc.strerror or exc}") from exc
        if not isinstance(entry, dict) or set(entry) != {"key", "value"} or entry["key"] != key:
            raise CacheError(f"garbled cache entry {path}: not {{'key': {key[:12]}..., 'value': ...}}")
        _check_value(entry["value"], f"garbled cache entry {path}")
        return entry["value"]

    def put(self, key: str, value: dict) -> Path:
        """Store measured numbers: write a temporary file in the entry's folder, then os.replace."""
        path = self.path(key)
        _check_value(value, f"cache value for {key[:12]}")
        text = json.dumps({"key": key, "value": value}, allow_nan=False, indent=1, sort_keys=True)
        tmp = None
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            fd, tmp = tempfile.mkstemp(prefix=f".{key[:12]}.", suffix=".tmp", dir=path.parent)
            with os.fdopen(fd, "w", encoding="utf-8") as f:
                f.write(text + "\n")
                f.flush()
                os.fsync(f.fileno())
            os.replace(tmp, path)
        except OSError as exc:
            raise CacheError(f"cannot write cache entry {path}: {exc.strerror or exc}") from exc
        finally:
            if tmp is not None and os.path.exists(tmp):
                os.unlink(tmp)
        return path


def file_digest(path: str | Path) -> str:
    """sha256 of a file's content, remembered per process by (path, size, mtime_ns)."""
    name = str(path)
    try:
        info = os.stat(name)
    except OSError as exc:
        raise CacheError(f"{name} names no file ({exc.strerror})") from exc
    if not stat.S_ISREG(info.st_mode):
        raise CacheError(f"{name} is not a file")
    memo = (name, info.st_size, info.st_mtime_ns)
    if memo not in _digests:
        try:
            _digests[memo] = kit.file_digest(Path(name))
        except OSError as exc:
            raise CacheError(f"cannot read {name} for its digest: {exc}") from exc
    return _digests[memo]


def _content(path: str, where: str) -> str:
    # ngspice would read a relative path from the run folder, which has no place in the key.
    if not os.path.isabs(path):
        raise CacheError(f"{where}: {path!r} is not an absolute path")
    try:
        return f"sha256:{file_digest(path)}"
    except CacheError as exc:
        raise CacheError(f"{where}: {exc}") from exc


def _deck_line(line: str, number: int) -> str:
    m = _DECK_FILE.match(line)
    if m is None:
        return line
    directive, gap, rest = m.groups()
    where = f"deck line {number} ({line.strip()!r})"
    if rest[:1] in ("\"", "'"):
        close = rest.find(rest[0], 1)
        if close < 0:
            raise CacheError(f"{where}: unclosed quote")
        path, tail = rest[1:close], rest[close + 1 :]
    else:
        words = rest.split(maxsplit=1)
        if not words:
            raise CacheError(f"{where}: no file named")
        path, tail = words[0], rest[len(words[0]) :]
        if directive.strip().lower() == ".lib" and not tail.strip() and "/" not in path:
            return line  # `.lib tt` opens a section, it names no file
    return f"{directive}{gap}{_content(path, where)}{tail}"


def canonical_step(deck_text: str, commands: Sequence[str], vectors: Sequence[str]) -> str:
    """The key's text part: deck, commands and vectors, every file path replaced by `sha256:<hex>`.

    Paths in the deck's .lib and .include lines, quoted or bare, and absolute paths in commands are
    replaced; a path that names no file raises, so the key never holds a path.
    """
    deck = "\n".join(_deck_line(line, i) for i, line in enumerate(deck_text.split("\n"), start=1))
    steps = [
        _COMMAND_PATH.sub(lambda m, c=command: _content(m.group(2), f"command {c!r}"), command)
        for command in commands
    ]
    return json.dumps([deck, steps, list(vectors)], ensure_ascii=False)


def step_key(
    deck_text: str, commands: Sequence[str], vectors: Sequence[str], key_parts: dict[str, str], readout: str
) -> str:
    """The cache key of one step: the canonical step, key_parts (ngspice, kit, measure) and the readout."""
    if "text" in key_parts or "readout" in key_parts:
        raise CacheError("key_parts must not hold 'text' or 'readout': they are built from the step")
    return Cache.key(text=canonical_step(deck_text, commands, vectors), readout=readout, **key_parts)


def cached_step(
    session: Any,
    cache: Cache,
    key_parts: dict[str, str],
    commands: Sequence[str],
    vectors: Sequence[str],
    measure: Callable[[dict[str, np.ndarray]], dict],
    *,
    readout: str,
) -> dict:
    """A step's measured numbers, from the cache or from one session.step + measure.

    key_parts: ngspice, kit, measure (the text part is built here from the session's deck); readout
    names `measure` with its arguments, so that one step read two ways keeps two entries.
    Hit: the stored value; ngspice is not started. Miss: session.step, then measure(waveforms); the
    value is stored only when both returned. An ngspice or measure error raises and stores nothing.
    """
    # the session's own set-up commands (wrdata's digits among them) belong to every step
    key = step_key(session.deck_text, [*SETUP_COMMANDS, *commands], vectors, key_parts, readout)
    hit = cache.get(key)
    if hit is not None:
        return hit
    waves = session.step(commands, vectors)
    value = measure(waves)
    cache.put(key, value)
    return value
