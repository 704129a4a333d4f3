"""One ngspice process in pipe mode: the deck is loaded once, then every step is `alter` + `tran`.

    ngspice -p -n deck.sp          # cwd = the run folder; commands on stdin, stderr merged into stdout

After each command the session sends `echo SENTINEL` and reads until a line that is exactly the
sentinel (ngspice echoes each command as `ngspice 24 -> echo SENTINEL`, which is not that line).
Everything ngspice prints goes to run_dir/<name>.log. The process starts on the first command, so a
sweep whose steps all hit the cache loads no models. ngspice runs with HOME at run_dir/home, where it
keeps its command history, and in a process group of its own, so that a Ctrl-C reaches only lucidflop,
which ends every session it started (stop_all).

A step ends with `wrdata` of the asked vectors and `destroy all`: without it ngspice keeps every
transient's vectors, about 2 MB a step on dfxtp_1 (design review R9).
"""

from __future__ import annotations

import os
import re
import subprocess
import uuid
import warnings
import weakref
from collections import deque
from collections.abc import Sequence
from pathlib import Path

import numpy as np

from .. import kit
from ..errors import LucidflopError
from .wrdata import WrdataError, check_vectors, read_wrdata

LOG_TAIL_LINES = 15
# numdgt 15: wrdata's default 9 digits printed two time points 1e-17 s apart as one time
SETUP_COMMANDS = ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15")

# What ngspice-45 prints on a failure (each seen on this machine):
#   Error: no such device or model name vnope          (alter of an unknown source)
#   PPerror: syntax error in line segment               (alter with a bad vector literal)
#   bogus: no such command available in ngspice
#   doAnalyses: TRAN:  Timestep too small; ...          and  tran simulation(s) aborted
#   Error on line 10 or its substitute: ... / Simulation interrupted due to error!   (load)
#   Error: unknown subckt: ... / Error: there aren't any circuits loaded.
#   ERROR: fatal error in ngspice, exit(1)              (missing .include file; the process exits)
_ERROR = re.compile(
    r"\berror\b|pperror|no such command|timestep too small|\baborted\b|\binterrupted\b|\bfatal\b",
    re.IGNORECASE,
)
# While loading, also a model that is not found and a netlist line that ngspice drops:
#   warning, can't find model 'vq' from line
#   Warning: 'r1 a 0' is not a valid resistor instance line, ignored!
_LOAD_ERROR = re.compile(r"can't find model|\bignored\b", re.IGNORECASE)
_PROMPT = re.compile(r"^ngspice \d+ -> ")


class NgspiceError(LucidflopError):
    """An ngspice run failed: an error line, a dead process, or a missing or garbled wrdata file.

    The first line names the deck and what failed; the lines after it are the log's last lines.
    """

    def __init__(self, what: str, deck: Path, log: Path | None = None, tail: Sequence[str] = ()):
        self.what = what
        self.deck = deck
        self.log = log
        self.tail = list(tail)
        text = f"ngspice on {deck}: {what}"
        if self.tail:
            text += f"\n  last {len(self.tail)} lines of {log}:\n" + "\n".join(f"    {t}" for t in self.tail)
        super().__init__(text)

    def __reduce__(self):  # so that it crosses a process pool intact
        return (NgspiceError, (self.what, self.deck, self.log, self.tail))


def ngspice_path() -> str:
    return kit.tool("ngspice")


def ngspice_version() -> str:
    """e.g. 'ngspice-45', from the banner of `ngspice -v`."""
    exe = ngspice_path()
    done = subprocess.run([exe, "-v"], capture_output=True, text=True, errors="replace")
    m = re.search(r"\bngspice-[0-9][\w.+-]*", done.stdout)
    if done.returncode != 0 or m is None:
        raise kit.KitError(
            f"`{exe} -v` gave return code {done.returncode} and no ngspice-N version: "
            f"{(done.stdout + done.stderr).strip()[:200]!r}"
        )
    return m.group(0)


# Every session of this process whose ngspice was started
_LIVE: weakref.WeakSet[Session] = weakref.WeakSet()


def stop_all() -> None:
    """End the ngspice of every session of this process and close its files."""
    for session in list(_LIVE):
        session._stop()


def kill_all() -> None:
    """Kill and reap the ngspice of every session of this process, and nothing more: it is safe in a
    signal handler, which may have interrupted a read of ngspice's output or a wait for its end."""
    for session in list(_LIVE):
        proc = session._proc
        if proc is not None and proc.returncode is None:
            proc.kill()
            try:
                os.waitpid(proc.pid, 0)
            except ChildProcessError:
                pass  # reaped already; Popen.wait takes this as well


class Session:
    """One ngspice process in pipe mode, one deck loaded once, one run folder."""

    def __init__(self, deck_text: str, run_dir: Path, name: str = "deck"):
        if not name or "/" in name or name != name.strip():
            raise ValueError(f"deck name {name!r} must be a plain file stem")
        self.deck_text = deck_text
        self.run_dir = Path(run_dir)
        self.name = name
        self.deck_path = self.run_dir / f"{name}.sp"
        self.log_path = self.run_dir / f"{name}.log"
        self.wave_path = self.run_dir / f"{name}.wrdata"
        self._proc: subprocess.Popen[str] | None = None
        self._log = None
        self._tail: deque[str] = deque(maxlen=LOG_TAIL_LINES)
        self._tag = uuid.uuid4().hex[:12]
        self._count = 0
        self._failed: NgspiceError | None = None  # a load error or a dead process ends the session
        self._companions: dict[str, Session] = {}
        self.steps = 0

    # -- state -------------------------------------------------------------------------------------
    @property
    def started(self) -> bool:
        """True once ngspice was started (a cache hit never starts it)."""
        return self._proc is not None

    @property
    def pid(self) -> int | None:
        return None if self._proc is None else self._proc.pid

    @property
    def pids(self) -> list[int]:
        """The running ngspice of this session and of its companions."""
        own = [self._proc.pid] if self._proc is not None and self._proc.poll() is None else []
        return own + [p for c in self._companions.values() for p in c.pids]

    @property
    def returncode(self) -> int | None:
        """ngspice's return code once it ended; None before the start and while it runs."""
        return None if self._proc is None else self._proc.poll()

    def _error(self, what: str) -> NgspiceError:
        return NgspiceError(what, self.deck_path, self.log_path, self._tail)

    # -- process -----------------------------------------------------------------------------------
    def _start(self) -> None:
        exe = ngspice_path()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.deck_path.write_text(self.deck_text, encoding="utf-8")
        self._log = open(self.log_path, "w", encoding="utf-8")
        self._log.write(f"* {exe} -p -n {self.deck_path.name}   (cwd {self.run_dir})\n")
        self._proc = subprocess.Popen(
            [exe, "-p", "-n", self.deck_path.name],
            cwd=self.run_dir,
            env=kit.tool_env(self.run_dir / "home"),
            process_group=0,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            encoding="utf-8",
            errors="replace",
            bufsize=1,
        )
        _LIVE.add(self)
        # The first command's output holds the whole load (model lib, netlists, circuit parse).
        self._send(SETUP_COMMANDS[0], loading=True)
        for line in SETUP_COMMANDS[1:]:
            self._send(line)

    def _dead(self, while_doing: str) -> NgspiceError:
        """The process ended: keep what it printed last, reap it, name its return code."""
        assert self._proc is not None
        rest = self._proc.stdout.read() if self._proc.stdout else ""
        for line in rest.splitlines():
            self._keep(line)
        rc = self._proc.wait()
        err = self._error(f"ngspice exited with return code {rc} during {while_doing!r}")
        self._failed = err
        self._stop()
        return err

    def _keep(self, line: str) -> None:
        if self._log is not None:
            self._log.write(line + "\n")
        self._tail.append(line)

    def _send(self, line: str, loading: bool = False) -> str:
        assert self._proc is not None and self._proc.stdin is not None and self._proc.stdout is not None
        self._count += 1
        sentinel = f"lf_done_{self._tag}_{self._count}"
        try:
            self._proc.stdin.write(f"{line}\necho {sentinel}\n")
            self._proc.stdin.flush()
        except BrokenPipeError as exc:
            raise self._dead(line) from exc
        out: list[str] = []
        while True:
            raw = self._proc.stdout.readline()
            if raw == "":
                raise self._dead(line)
            text = raw.rstrip("\r\n")
            if text == sentinel:
                break
            if _PROMPT.match(text) and text.endswith(f"echo {sentinel}"):
                continue
            self._keep(text)
            if _PROMPT.match(text) or text == line:
                continue  # ngspice's echo of the command itself
            out.append(text)
        if self._log is not None:
            self._log.flush()
        bad = [
            t.strip()
            for t in out
            if not t.startswith("Circuit: ")  # the deck's title line, the user's own words
            and (_ERROR.search(t) or (loading and _LOAD_ERROR.search(t)))
        ]
        if bad:
            said = " | ".join(bad[:3])
            if loading:
                # No circuit is loaded: the session cannot go on.
                err = self._error(f"load failed: {said}")
                self._failed = err
                self._stop()
                raise err
            raise self._error(f"{line!r} failed: {said}")
        return "\n".join(out)

    # -- public ------------------------------------------------------------------------------------
    def companion(self, deck_text: str, name: str) -> Session:
        """A second session in this one's run folder, for another deck; closed with this one. One whose
        ngspice has ended (after an error) is replaced."""
        s = self._companions.get(name)
        if s is not None and (s.deck_text != deck_text or (s.started and s.returncode is not None)):
            self._companions.pop(name)._stop()
            s = None
        if s is None:
            s = self._companions[name] = Session(deck_text, self.run_dir, name=name)
        return s

    def command(self, line: str) -> str:
        """Send one command; return what ngspice printed for it. An error line or a dead process raises."""
        if "\n" in line or "\r" in line:
            raise ValueError(f"one command a call, no line breaks: {line!r}")
        if self._failed is not None:
            raise self._error(f"{line!r} not sent: the session failed earlier ({self._failed.what})")
        if self._proc is None:
            self._start()
        return self._send(line)

    def step(self, commands: Sequence[str], vectors: Sequence[str]) -> dict[str, np.ndarray]:
        """Run the commands (alter ..., tran ...), write the vectors by wrdata, read them, destroy all.

        Returns {'time': t_s, vector: values}, keys exactly as given (e.g. 'v(q)', 'v(x1.a_891_413#)').
        """
        names = check_vectors(vectors)
        self.wave_path.unlink(missing_ok=True)  # a stale file must never pass for this step's
        try:
            for line in commands:
                self.command(line)
            self.command(f"wrdata {self.wave_path.name} {' '.join(names)}")
        except NgspiceError:
            if self._failed is None:
                self.command("destroy all")
            raise
        self.command("destroy all")
        try:
            waves = read_wrdata(self.wave_path, names)
        except WrdataError as exc:
            raise self._error(f"garbled wrdata: {exc}") from exc
        self.steps += 1
        return waves

    def close(self) -> None:
        """Quit ngspice and its companions and wait for them; a non-zero return code raises."""
        while self._companions:
            _, s = self._companions.popitem()
            try:
                s.close()
            except NgspiceError:
                self._stop()
                raise
        if self._proc is None:
            return
        if self._proc.poll() is not None:
            rc = self._proc.wait()
            self._stop()
            if rc != 0 and self._failed is None:
                raise self._error(f"ngspice ended by itself with return code {rc}")
            return
        try:
            self._proc.stdin.write("quit\n")
            self._proc.stdin.close()
        except BrokenPipeError as exc:
            raise self._dead("quit") from exc
        for raw in self._proc.stdout:
            self._keep(raw.rstrip("\r\n"))
        rc = self._proc.wait()
        self._stop()
        if rc != 0:
            raise self._error(f"ngspice returned {rc} on quit")

    def _stop(self) -> None:
        """End the process without the quit dialogue (after a load error, or while another error
        propagates); its output so far is in the log."""
        while self._companions:
            self._companions.popitem()[1]._stop()
        _LIVE.discard(self)
        if self._proc is not None and self._proc.poll() is None:
            self._proc.kill()
        if self._proc is not None:
            self._proc.wait()
            if self._proc.stdout is not None:
                self._proc.stdout.close()
            if self._proc.stdin is not None and not self._proc.stdin.closed:
                try:
                    self._proc.stdin.close()
                except BrokenPipeError:
                    # Input was still buffered when ngspice ended; the failure is already raised.
                    self._keep("* stdin closed with unsent input: ngspice had ended")
        self._close_log()

    def _close_log(self) -> None:
        if self._log is not None:
            self._log.close()
            self._log = None

    def __enter__(self) -> Session:
        return self

    def __exit__(self, exc_type, exc, tb) -> None:
        if exc_type is None:
            self.close()
        else:
            self._stop()  # the error in flight is the one to see; close() could raise over it

    def __del__(self) -> None:
        # Reaps a process that nobody closed and says so; never swallows an error of its own.
        proc = getattr(self, "_proc", None)
        if proc is not None and proc.poll() is None:
            warnings.warn(
                f"ngspice session on {self.deck_path} was not closed; killing pid {proc.pid}",
                ResourceWarning,
                stacklevel=2,
            )
            self._stop()


def rss_kb(pid: int) -> int:
    """VmRSS of a running process in kB, from /proc/PID/status."""
    for line in Path(f"/proc/{pid}/status").read_text().splitlines():
        if line.startswith("VmRSS:"):
            return int(line.split()[1])
    raise LucidflopError(f"/proc/{pid}/status has no VmRSS line")


__all__ = ["NgspiceError", "Session", "kill_all", "ngspice_path", "ngspice_version", "rss_kb", "stop_all"]
