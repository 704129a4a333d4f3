"""Probe start: every inner node pinned at t = 0 to its state's history (Method, Probe start)."""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..measure import MeasureError
from . import waves

ENABLE = "lf_en"
CONDUCTANCE = "1m"  # S, each setter while enabled

# enable of the setters: pinned until PIN_UNTIL_S, exactly 0 from RELEASED_S
ENABLE_PINNED = ((0.0, 1.0), (waves.PIN_UNTIL_S, 1.0), (waves.RELEASED_S, 0.0))
ENABLE_IDLE = ((0.0, 0.0), (1.0, 0.0))


class SnapshotError(MeasureError):
    """A snapshot that does not name exactly the netlist's inner nodes, or holds no voltage for one."""


def target(i: int) -> str:
    return f"lf_t{i}"


def inner(node: str) -> str:
    """The instance's inner node as the top level names it."""
    return f"xdut.{node}"


def _pwl_text(points) -> str:
    return " ".join(f"{t:g} {v:g}" for t, v in points)


def setter_lines(nodes: list[str]) -> str:
    """Deck lines: the enable, and a target source and a B-source setter for each inner node."""
    lines = [f"v{ENABLE} {ENABLE} 0 pwl({_pwl_text(ENABLE_PINNED)})"]
    for i, n in enumerate(nodes):
        lines.append(f"v{target(i)} {target(i)} 0 pwl(0 0 1 0)")
        lines.append(f"b{target(i)} 0 {inner(n)} i = {CONDUCTANCE} * v({ENABLE}) * "
                     f"(v({target(i)}) - v({inner(n)}))")
    return "\n".join(lines)


def _enable(points) -> str:
    return f"alter @v{ENABLE}[pwl] = {waves.pwl_vector(list(points))}"


def idle_commands() -> list[str]:
    """A step whose setters load nothing: their enable is 0 throughout."""
    return [_enable(ENABLE_IDLE)]


@dataclass(frozen=True)
class Snapshot:
    """Every inner node's voltage at the end of one state's history, in the netlist's node order."""

    nodes: tuple[str, ...]
    volts: tuple[float, ...]

    def commands(self) -> list[str]:
        """The enable's pinning PWL and each target at its node's voltage (the values enter the key)."""
        out = [_enable(ENABLE_PINNED)]
        out += [f"alter @v{target(i)}[pwl] = [ 0 {v:.9g} 1 {v:.9g} ]" for i, v in enumerate(self.volts)]
        return out


def check(value: object, nodes: list[str], vdd: float) -> Snapshot:
    """A snapshot from a history's stored value {'nodes': [...], 'volts': [...]}, for the netlist's
    inner nodes in their order. A missing or extra node, or a garbled value, raises one line."""
    if not isinstance(value, dict) or not isinstance(value.get("nodes"), list) \
            or not isinstance(value.get("volts"), list) or len(value["nodes"]) != len(value["volts"]):
        raise SnapshotError("garbled snapshot: not {'nodes': [...], 'volts': [...]} of equal length")
    got: dict[str, float] = {}
    for n, v in zip(value["nodes"], value["volts"]):
        if not isinstance(n, str) or n in got:
            raise SnapshotError(f"garbled snapshot: node {n!r} is no name or repeats")
        if isinstance(v, bool) or not isinstance(v, int | float) or not math.isfinite(v) \
                or not -0.5 * vdd <= v <= 1.5 * vdd:
            raise SnapshotError(f"garbled snapshot: node {n} holds {v!r}, no voltage of a {vdd:g} V cell")
        got[n] = float(v)
    missing = [n for n in nodes if n not in got]
    extra = sorted(set(got) - set(nodes))
    if missing or extra:
        raise SnapshotError(
            f"snapshot does not match the netlist: lacks {', '.join(missing) or 'none'}; "
            f"names {', '.join(extra) or 'none'} that the netlist lacks")
    return Snapshot(tuple(nodes), tuple(got[n] for n in nodes))
