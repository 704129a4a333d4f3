"""Combinational cells: each input's senses from the output's function, delays at the slowest side state."""

from __future__ import annotations

import functools
import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..liberty import read_cell_grids
from ..measure import MeasureError
from ..measure import level as level_readout
from ..measure.level import SENSES, measure_arc
from ..spice import sources_digest
from . import snapshot, states, waves
from .context import Context, node
from .flop import slowest_path
from .level import follow_plan

# every output the arc does not time carries this load (the first load index of the kit's grids)
OTHER_LOAD_F = 0.5e-15
FLOP_LAST_LOAD_F = 0.162058e-12  # dfxtp_1's last load index, which waves.settle_s was sized for


@functools.cache
def readout_digest() -> str:
    """sha256 of measure/level.py, which the context's measure digest does not cover."""
    return sources_digest([Path(level_readout.__file__)])


@dataclass(frozen=True)
class Group:
    """One timing group of an arc: its sense and every side state that gives it."""

    pin: str  # the output
    related_pin: str
    sense: str
    sides: tuple[tuple[tuple[str, bool], ...], ...]

    @property
    def names(self) -> list[str]:
        return [side_name(s) for s in self.sides]


def side_name(side: tuple[tuple[str, bool], ...]) -> str:
    return " ".join(f"{p}={int(v)}" for p, v in side) or "none"


def groups(cell, pin: str, related: str) -> list[Group]:
    """The senses of RELATED towards output PIN: every level of the function's other inputs under which
    the output follows RELATED (positive_unate) or moves against it (negative_unate), positive first.
    A level under which RELATED does not move the output is no side state of the arc."""
    if pin not in cell.outputs:
        raise MeasureError(f"{cell.name} has no output {pin}; its outputs: {', '.join(cell.outputs)}")
    expr = cell.functions.get(pin)
    if not expr:
        raise MeasureError(f"{cell.name} gives output {pin} no function")
    names = states._names(expr)
    if related not in names:
        raise MeasureError(f"{related} does not appear in {pin}'s function {expr!r} of {cell.name}")
    unknown = sorted(names - set(cell.inputs))
    if unknown:
        raise MeasureError(f"{pin}'s function {expr!r} of {cell.name} names {', '.join(unknown)}, no input")
    others = sorted(names - {related})
    found: dict[str, list] = {s: [] for s in SENSES}
    for levels in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, levels))
        low = states.evaluate(expr, {**side, related: False})
        high = states.evaluate(expr, {**side, related: True})
        if low != high:
            found["positive_unate" if high else "negative_unate"].append(tuple(sorted(side.items())))
    out = [Group(pin, related, s, tuple(found[s])) for s in SENSES if found[s]]
    if not out:
        raise MeasureError(f"{related} never moves {pin} of {cell.name} ({expr!r})")
    return out


def catalogue_sense(gs: list[Group]) -> str:
    """The arc's sense as cells.toml names it: one group's, or non_unate for two."""
    return gs[0].sense if len(gs) == 1 else "non_unate"


# delays

def _levels(ctx: Context, side: dict[str, bool], related: str) -> list[str]:
    """A held level for every input but the moving one: the side state's, low for an input the
    function does not name."""
    v = ctx.th.vdd
    return [f"alter @v{node(p)}[pwl] = [ 0 {v if side.get(p) else 0:g} 1 {v if side.get(p) else 0:g} ]"
            for p in ctx.cell.inputs if p != related]


@functools.cache
def _last_load_f(cell: str, pin: str, related: str, corner: str) -> float:
    grids = read_cell_grids(kit.shipped_liberty(corner), cell)
    found = [g[1] for k, g in grids.items() if k[:2] == (pin, related) and k[3] == "cell_rise" and g[1]]
    if not found:
        raise MeasureError(f"the shipped library has no {related}->{pin} cell_rise grid of {cell}")
    return max(found[0]) * 1e-12


def settle_s(ctx: Context, group: Group, load_f: float) -> float:
    """The output's time to settle: waves.settle_s with the load scaled to the arc's last load index as
    0.162 pF is dfxtp_1's, since the kit sizes each cell's loads to its drive (xor2_1 at its last load,
    77 fF, was still 11% short of its rail after waves.settle_s's 2.5 ns)."""
    return waves.settle_s(load_f * FLOP_LAST_LOAD_F / _last_load_f(ctx.cell.name, group.pin, group.related_pin,
                                                                    ctx.corner.name))


def side_point(ctx: Context, session, cache, group: Group, side, related_slew_s: float, load_f: float,
               tmax: float | None = None) -> dict:
    plan = follow_plan(related_slew_s, load_f, ctx.th, tmax, settle_s(ctx, group, load_f))
    loads = [f"alter cload_{node(p)} = {load_f if p == group.pin else OTHER_LOAD_F:.6e}" for p in ctx.cell.outputs]
    commands = snapshot.idle_commands() + _levels(ctx, dict(side), group.related_pin) + [
        f"alter @v{node(group.related_pin)}[pwl] = {waves.pwl_vector(plan.d)}", *loads,
        f"tran {plan.tmax:.3e} {plan.tstop:.10e} 0 {plan.tmax:.3e}"]
    names = [f"v({node(group.related_pin)})", f"v({node(group.pin)})"]
    return ctx.run(session, cache, commands, names, lambda w: measure_arc(w, plan, group.sense, ctx.th, names),
                   readout=f"measure_arc {readout_digest()} {group.sense} {plan!r} {names}",
                   tested=node(group.related_pin))


def arc_point(ctx: Context, session, cache, group: Group, related_slew_s: float, load_f: float,
              tmax: float | None = None) -> dict:
    """One delay point of a timing group: each side state's figures, and each table the slowest of them
    (flop.slowest_path); a group of one side state returns its figures alone."""
    each = {side_name(s): side_point(ctx, session, cache, group, s, related_slew_s, load_f, tmax) for s in group.sides}
    if len(each) == 1:
        return next(iter(each.values()))
    return slowest_path(each)
