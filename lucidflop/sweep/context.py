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
from ..spice import Cache, NgspiceError, Session, cached_step, ngspice_version, sources_digest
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
            readout: str):
        unset = unset_inputs(self.cell, commands)
        if unset:
            raise MeasureError(f"{self.cell.name}: a step leaves {', '.join(unset)} as the step before set "
                               "it (its result would depend on the session, not on its commands)")
        try:
            value = cached_step(session, cache, self.key_parts, commands, vectors, measure, readout=readout)
        except NgspiceError as exc:
            again = past_tstop_trap(exc, commands) or corner_trap(exc, commands)
            if again is None:
                raise
            value = cached_step(session, cache, self.key_parts, again, vectors, measure, readout=readout)
        if self.on_step is not None:
            self.on_step()
        return value


def unset_inputs(c: cells.Cell, commands: list[str]) -> list[str]:
    """The inputs whose source no command of a step sets: every step sets them all, since a session
    keeps each source's last PWL and the cache keys a step by its own commands."""
    return [p for p in c.inputs if not any(cmd.startswith(f"alter @v{node(p)}[pwl] ") for cmd in commands)]


_TOO_SMALL = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
_TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")
TSTOP_RETRY_S = 1e-12


_PWL = re.compile(r"^alter @v\w+\[pwl\] = \[ (.*) \]$")


def corner_trap(exc: NgspiceError, commands: list[str]) -> list[str] | None:
    """The commands again with the tran's largest step halved, when ngspice stopped with "Timestep too
    small" at a PWL corner of the step; else None.

    ngspice-45 stopped so at the end of a 1.5 ns CLK ramp (edfxtp_1 plain, D hold rise, corner 2.9201 ns
    on the 1 fs grid, tmax 2 ps) and ran the same stimulus at 1 ps. bench-tmax moved no figure by 0.1 ps
    between 2 ps and 1 ps, so the halved step stands for this one step, and the cache keeps it under its
    own commands.
    """
    found = _TOO_SMALL.search(exc.what)
    tran = _TRAN.match(commands[-1]) if commands else None
    if found is None or tran is None:
        return None
    at = float(found.group(1))
    corners = []
    for cmd in commands:
        pwl = _PWL.match(cmd)
        if pwl:
            numbers = pwl.group(1).split()
            corners += [float(t) for t in numbers[0::2]]
    if not any(abs(t - at) <= 1e-5 * at for t in corners):  # ngspice prints the time to 6 digits
        return None
    half = float(tran.group(1)) / 2
    return list(commands[:-1]) + [f"tran {half:.3e} {tran.group(2)} 0 {half:.3e}"]


def past_tstop_trap(exc: NgspiceError, commands: list[str]) -> list[str] | None:
    """The commands again with tstop 1 ps later, when ngspice stopped with "Timestep too small" at the
    tstop itself; else None.

    ngspice-45 stopped so on a few tstops out of some thousand probes (dfxtp_1 extracted, tstop
    5.443333 ns) and ran the same stimulus to a tstop 1 ps on either side. Readouts end their windows at
    the plan's own tstop, so the longer run measures the same window.
    """
    found = _TOO_SMALL.search(exc.what)
    tran = _TRAN.match(commands[-1]) if commands else None
    if found is None or tran is None:
        return None
    tstop = float(tran.group(2))
    if abs(float(found.group(1)) - tstop) > 1e-5 * tstop:
        return None
    later = f"tran {tran.group(1)} {tstop + TSTOP_RETRY_S:.10e} 0 {tran.group(3)}"
    return list(commands[:-1]) + [later]
