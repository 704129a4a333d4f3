"""Input pin capacitance: charge over swing in a transient (the Liberty figure), and small-signal C(V)
integrated over the swing (the second method that checks it).

Charge over swing: the pin is ramped 0 -> VDD -> 0 while every other input holds a side state; the
charge its source delivers over each edge (until the next edge) divided by VDD is the rise or fall
capacitance. The Liberty figure per edge is the largest over the side states; `capacitance` is the mean
of rise and fall.

Second method: the pin's source carries `ac 1`; at DC levels from 0 to VDD, C(V) = imag(i)/(2 pi f) of
a one-point `ac` analysis; charge over swing equals the integral of C(V) over the swing divided by VDD
when the cell follows quasi-statically. This omits the transient's switching of inner nodes, so the two
agree only roughly; the comparison is there to catch a factor of 2 or a swapped pin.
"""

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass

import numpy as np

from .. import decks, kit
from ..measure import MeasureError
from ..measure.readout import measure_charge
from ..spice import Session
from . import snapshot, waves
from .context import OPTIONS, Context, node

CAP_SLEW_S = 50e-12  # 20-80% slew of the pin's ramp
HOLD_S = 2e-9  # time after each edge over which the charge is summed
AC_FREQ_HZ = 1e6
AC_POINTS = 19


def side_states(ctx: Context, pin: str) -> list[dict[str, bool]]:
    others = [p for p in ctx.cell.inputs if p != pin]
    return [dict(zip(others, bits)) for bits in itertools.product([False, True], repeat=len(others))]


def _levels(ctx: Context, side: dict[str, bool]) -> list[str]:
    cmds = []
    for p, high in side.items():
        v = ctx.th.vdd if high else 0.0
        cmds.append(f"alter @v{node(p)}[pwl] = [ 0 {v:g} 1 {v:g} ]")
    return cmds


def charge_point(ctx: Context, session, cache, pin: str, side: dict[str, bool]) -> dict:
    th = ctx.th
    rise = waves.Edge(0.6e-9, "rise", CAP_SLEW_S)
    fall = waves.Edge(0.6e-9 + HOLD_S, "fall", CAP_SLEW_S)
    pts = waves.pwl(False, [rise, fall], th)
    fall_start = waves.edge_span(fall, th)[0]
    tstop = fall.t_th + HOLD_S
    commands = snapshot.idle_commands() + _levels(ctx, side) + [
        f"alter @v{node(pin)}[pwl] = {waves.pwl_vector(pts)}",
        *(f"alter cload_{node(out)} = 0.5e-15" for out in ctx.cell.outputs),
        f"tran 1e-12 {tstop:.6e} 0 1e-12",
    ]
    vectors = [f"v({node(pin)})", f"i(v{node(pin)})"]
    return ctx.run(session, cache, commands, vectors,
                   lambda w: measure_charge(w, th, vectors[0], vectors[1], fall_start),
                   readout=f"measure_charge {vectors} fall_start={fall_start!r}", tested=node(pin))


@dataclass
class PinCap:
    pin: str
    rise_f: float
    fall_f: float
    per_state: list[tuple[dict, float, float]]

    @property
    def capacitance_f(self) -> float:
        return 0.5 * (self.rise_f + self.fall_f)


def pin_capacitance(ctx: Context, session, cache, pin: str) -> PinCap:
    per = []
    for side in side_states(ctx, pin):
        r = charge_point(ctx, session, cache, pin, side)
        if r["rise_capacitance_f"] <= 0 or r["fall_capacitance_f"] <= 0:
            raise MeasureError(f"{pin}: charge over swing is not positive ({r}) at side state {side}")
        per.append((side, r["rise_capacitance_f"], r["fall_capacitance_f"]))
    return PinCap(pin, max(p[1] for p in per), max(p[2] for p in per), per)


# ------------------------------------------------------------------------------ second method

def ac_deck(ctx: Context, pin: str, side: dict[str, bool]) -> str:
    c = ctx.cell
    lines = []
    for p in c.inputs:
        if p == pin:
            lines.append(f"v{node(p)} {node(p)} 0 dc 0 ac 1")
        else:
            lines.append(f"v{node(p)} {node(p)} 0 dc {ctx.th.vdd if side[p] else 0.0:g}")
    loads = "\n".join(f"cload_{node(p)} {node(p)} 0 0.5f" for p in c.outputs)
    return decks.render(
        "pin_cap_ac", cell=c.name, pin=pin, pin_lc=node(pin), corner=ctx.corner.name,
        netlist_kind=ctx.netlist_kind, freq_hz=f"{AC_FREQ_HZ:g}", model_lib=kit.model_lib(),
        section=ctx.corner.section, netlist=ctx.netlist.resolve(), temp_c=f"{ctx.corner.temp_c:g}",
        options=OPTIONS, vdd=f"{ctx.corner.vdd:g}", sources="\n".join(lines),
        ports=" ".join(node(p) for p in ctx.ports), loads=loads, saves=f".save i(v{node(pin)})")


_PRINTED = re.compile(r"^imag\(i\(v\w+\)\)\s*=\s*(\S+)\s*$", re.M)


def ac_capacitance(ctx: Context, run_dir, pin: str, side: dict[str, bool]) -> tuple[float, list[float]]:
    """(charge over swing from C(V), C(V) at AC_POINTS levels), in farads; not cached (a check)."""
    levels = np.linspace(0.0, ctx.th.vdd, AC_POINTS)
    cv = []
    with Session(ac_deck(ctx, pin, side), run_dir, name=f"cap_ac_{node(pin)}") as s:
        for v in levels:
            s.command(f"alter v{node(pin)} dc = {v:.6g}")
            s.command(f"ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}")
            out = s.command(f"print imag(i(v{node(pin)}))")
            found = _PRINTED.findall(out)
            if len(found) != 1:
                raise MeasureError(f"no single imag(i(v{node(pin)})) in ngspice's answer: {out[-300:]!r}")
            cv.append(-float(found[0]) / (2 * math.pi * AC_FREQ_HZ))
            s.command("destroy all")
    q = float(np.trapezoid(cv, levels))
    return q / ctx.th.vdd, cv
