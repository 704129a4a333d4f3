"""What every sweep of one cell on one netlist at one corner shares: deck text, thresholds, cache key."""

from __future__ import annotations

import hashlib
import json
import re
from collections.abc import Callable
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from .. import cells, decks, kit
from ..liberty import Header, read_header, thresholds
from ..measure import MeasureError, Thresholds
from ..spice import Cache, NgspiceError, Session, cached_step, ngspice_version, sources_digest, step_key
from ..spice.session import SETUP_COMMANDS
from . import snapshot

PACKAGE = Path(__file__).resolve().parents[1]

# Transient options of every characterisation deck. reltol 1e-4 (ngspice's default 1e-3 gave the same
# dfxtp_1 delays to 0.1 ps at two grid points; the tighter one costs little); the largest step is set
# per step from the load (waves.tmax_s).
OPTIONS = "reltol=1e-4"

SUPPLIES = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}


def node(pin: str) -> str:
    return SUPPLIES.get(pin, pin.lower())


def saves(c: cells.Cell, inner: list[str] = ()) -> str:
    """Only the measured vectors are kept (design review R9): every pin's voltage and each input
    source's current, and in a history deck each inner node's voltage."""
    v = " ".join([f"v({node(p)})" for p in list(c.inputs) + list(c.outputs)] + [f"v({n})" for n in inner])
    i = " ".join(f"i(v{node(p)})" for p in c.inputs)
    return f".save {v} {i}"


def readout_digest(th: Thresholds, package: Path = PACKAGE) -> str:
    """sha256 of measure/readout.py and the thresholds. Every stored number comes from that module, so
    a changed crossing rule misses the cache while a changed fit on stored numbers keeps it."""
    h = hashlib.sha256(sources_digest([package / "measure" / "readout.py"]).encode())
    h.update(json.dumps(th.__dict__, sort_keys=True).encode())
    return h.hexdigest()


@dataclass
class Context:
    cell: cells.Cell
    corner: kit.Corner
    netlist_kind: str
    root: Path = field(default_factory=Path.cwd)
    on_step: Callable[[], None] | None = None  # progress hook, called after each step (hit or run)
    snapshots: dict = field(default_factory=dict, repr=False, compare=False)  # kept per history
    force: str | None = None  # a change of LADDER made to every step from the start (make bench-retry)
    retries: list = field(default_factory=list, repr=False, compare=False)  # changes the steps needed
    history_retries: dict = field(default_factory=dict, repr=False, compare=False)  # by state, histories

    @cached_property
    def netlist(self) -> Path:
        return kit.netlist(self.netlist_kind, self.cell.name, self.root)

    @cached_property
    def header(self) -> Header:
        return read_header(kit.shipped_liberty(self.corner.name))

    @cached_property
    def th(self) -> Thresholds:
        return Thresholds(vdd=self.corner.vdd, **thresholds(self.header))

    @cached_property
    def ports(self) -> list[str]:
        return kit.subckt_ports(self.netlist, self.cell.name)

    @cached_property
    def key_parts(self) -> dict[str, str]:
        return {
            "ngspice": ngspice_version(),
            "kit": kit.fingerprint(self.corner.section),
            "measure": readout_digest(self.th),
        }

    @cached_property
    def inner_nodes(self) -> list[str]:
        """The instance's inner nodes, from the netlist's subcircuit."""
        return kit.subckt_inner_nodes(self.netlist, self.cell.name)

    def tran_deck(self, history: bool = False) -> str:
        """The cell deck with a setter on each inner node; a history deck also saves those nodes."""
        c = self.cell
        sources = "\n".join([f"v{node(p)} {node(p)} 0 pwl(0 0 1 0)" for p in c.inputs]
                            + [snapshot.setter_lines(self.inner_nodes)])
        loads = "\n".join(f"cload_{node(p)} {node(p)} 0 1f" for p in c.outputs)
        return decks.render(
            "cell_tran",
            cell=c.name,
            corner=self.corner.name,
            netlist_kind=self.netlist_kind,
            model_lib=kit.model_lib(),
            section=self.corner.section,
            netlist=self.netlist.resolve(),
            temp_c=f"{self.corner.temp_c:g}",
            options=OPTIONS,
            vdd=f"{self.corner.vdd:g}",
            sources=sources,
            ports=" ".join(node(p) for p in self.ports),
            loads=loads,
            saves=saves(c, [snapshot.inner(n) for n in self.inner_nodes] if history else []),
        )

    def session(self, run_dir: Path, name: str) -> Session:
        return Session(self.tran_deck(), run_dir, name=name)

    def history_session(self, session: Session) -> Session:
        """The history deck's session, a companion of the probes' session in its run folder."""
        return session.companion(self.tran_deck(history=True), f"{session.name}_history")

    def cache(self) -> Cache:
        return Cache()

    def run(self, session: Session, cache: Cache, commands: list[str], vectors: list[str], measure, *,
            readout: str, tested: str):
        """A step's measured numbers. tested names the source (a node, e.g. 'd') whose last ramp the retry
        ladder may move 1 fs. Every change the step needed is appended to self.retries."""
        unset = unset_inputs(self.cell, commands)
        if unset:
            raise MeasureError(f"{self.cell.name}: a step leaves {', '.join(unset)} as the step before set "
                               "it (its result would depend on the session, not on its commands)")
        base = list(commands)
        if self.force is not None:
            base = changed(base, self.force, tested) or base  # a step with no edge to move runs as it is
        value, change = run_ladder(session, cache, self.key_parts, base, vectors, measure, readout, tested)
        if change is not None:
            self.retries.append(change)
        if self.on_step is not None:
            self.on_step()
        return value


def unset_inputs(c: cells.Cell, commands: list[str]) -> list[str]:
    """The inputs whose source no command of a step sets: every step sets them all, since a session
    keeps each source's last PWL and the cache keys a step by its own commands."""
    return [p for p in c.inputs if not any(cmd.startswith(f"alter @v{node(p)}[pwl] ") for cmd in commands)]


# ---------------------------------------------------------------------------- "Timestep too small"

# Every step sets its integration method and its largest step itself, so that a change made for one
# step ends with it.
METHOD = "option method=trap"

# Changes of a step that ngspice-45 stopped with "Timestep too small", tried in this order; none moves
# an edge by more than 1 fs. The trap has stopped probes at PWL corners, at the tstop and between
# (extracted dfrtp_4 D hold rise at (1.1049, 1.4139) ns stopped at 5.94375 ns with 2 ps and at 3.54475 ns
# with 1 ps, and cleared with the D edge 1 fs later; RESET_B recovery at (1.3662, 1.0157) ns stopped at
# 7.11117 ns and at its tstop, and cleared at 0.5 ps).
LADDER = ("edge_1fs", "tmax_half", "tmax_quarter")
_TOO_SMALL = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
_TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")
_PWL = re.compile(r"^(alter @v(\w+)\[pwl\] = )\[ (.*) \]$")
EDGE_MOVE_S = 1e-15


class TrapError(NgspiceError):
    """ngspice stopped a step with "Timestep too small" under every change of the ladder."""

    def __reduce__(self):
        return (TrapError, (self.what, self.deck, self.log, self.tail))


def stopped_at(exc: NgspiceError) -> float | None:
    """The time of a "Timestep too small" stop, None for any other failure."""
    found = _TOO_SMALL.search(exc.what)
    return None if found is None else float(found.group(1))


def _last_ramp_later(command: str, by_s: float) -> str | None:
    m = _PWL.match(command)
    numbers = [float(x) for x in m.group(3).split()]
    t, v = numbers[0::2], numbers[1::2]
    ramps = [k for k in range(1, len(v)) if v[k] != v[k - 1]]
    if not ramps:
        return None
    first = ramps[-1] - 1
    t = t[:first] + [x + by_s for x in t[first:]]
    return m.group(1) + "[ " + " ".join(f"{a:.10e} {b:.6g}" for a, b in zip(t, v)) + " ]"


def changed(commands: list[str], change: str, tested: str) -> list[str] | None:
    """The step with one change of the ladder: its tested source's last ramp (and what follows it) 1 fs
    later, or its largest step halved or quartered. None where the tested source holds one level, so
    that there is no edge to move."""
    tran = _TRAN.match(commands[-1]) if commands else None
    if tran is None:
        raise MeasureError(f"a step ends with `tran TSTEP TSTOP 0 TMAX`, not {commands[-1:]!r}")
    if change == "edge_1fs":
        hits = [k for k, c in enumerate(commands) if (m := _PWL.match(c)) and m.group(2) == tested]
        if len(hits) != 1:
            raise MeasureError(f"the step sets the tested source v{tested} {len(hits)} times, not once")
        moved = _last_ramp_later(commands[hits[0]], EDGE_MOVE_S)
        if moved is None:
            return None
        out = list(commands)
        out[hits[0]] = moved
        return out
    divide = {"tmax_half": 2.0, "tmax_quarter": 4.0}.get(change)
    if divide is None:
        raise MeasureError(f"no change {change!r} in the ladder {LADDER}")
    step, stop = float(tran.group(1)) / divide, tran.group(2)
    return list(commands[:-1]) + [f"tran {step:.3e} {stop} 0 {step:.3e}"]


def run_ladder(session: Session, cache: Cache, key_parts: dict[str, str], commands: list[str],
               vectors: list[str], measure, readout: str, tested: str) -> tuple[dict, dict | None]:
    """(value, change) of a step: the step as given, else the first change of LADDER that ngspice runs
    through, recorded as {'change', 'stopped_ns'}. The outcome is stored under the step's own commands,
    so that a cache hit repeats the change and its record without running the stopped step again."""
    if not commands or _TRAN.match(commands[-1]) is None:
        raise MeasureError(f"a step ends with `tran TSTEP TSTOP 0 TMAX`, not {commands[-1:]!r}")
    ladder_key = step_key(session.deck_text, [*SETUP_COMMANDS, METHOD, *commands], vectors, key_parts,
                          f"retry ladder {LADDER} {readout}")
    known = cache.get(ladder_key)
    step = None if known is None else changed(commands, known["change"], tested)
    if step is not None:
        try:
            value = cached_step(session, cache, key_parts, [METHOD, *step], vectors, measure, readout=readout)
            return value, {"change": known["change"], "stopped_ns": list(known["stopped_ns"])}
        except NgspiceError as exc:
            if stopped_at(exc) is None:
                raise
            # the stored change no longer runs through: the ladder from its start
    stops, last = [], None
    for name in (None, *LADDER):
        step = commands if name is None else changed(commands, name, tested)
        if step is None:
            continue  # no edge to move: the next change
        try:
            value = cached_step(session, cache, key_parts, [METHOD, *step], vectors, measure, readout=readout)
        except NgspiceError as exc:
            at = stopped_at(exc)
            if at is None:
                raise
            stops.append(round(at * 1e9, 9))
            last = exc
            continue
        if name is None:
            return value, None
        change = {"change": name, "stopped_ns": stops}
        cache.put(ladder_key, change)
        return value, change
    raise TrapError(f"{commands[-1]!r} stopped with \"Timestep too small\" at {stops} ns, as given and under "
                    f"each change of {', '.join(LADDER)}", last.deck, last.log, last.tail)
