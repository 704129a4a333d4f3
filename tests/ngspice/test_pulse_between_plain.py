"""A min_pulse_width point between the written slew points against a direct run, plain netlist at tt."""

from pathlib import Path

import pytest

from lucidflop import build, cells, kit
from lucidflop.liberty.interp import interp1
from lucidflop.liberty.parse import find_cell_text, floats, read_text
from lucidflop.spice import Cache
from lucidflop.sweep import pulse
from lucidflop.sweep.context import Context

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[2]
LIB = ROOT / "lib/plain/lucidflop_plain_tt_025C_1v80.lib"
EDF = "sky130_fd_sc_hd__edfxtp_1"
DFRTP4 = "sky130_fd_sc_hd__dfrtp_4"
NS, PS, PF = 1e-9, 1e-12, 1e-12


def written(cell: str, pin: str, table: str) -> tuple[list[float], list[float]]:
    g = find_cell_text(read_text(LIB), cell, str(LIB))
    found = [t for p in g.subgroups("pin") if p.args[0] == pin for timing in p.subgroups("timing")
             if timing.simple("timing_type") == "min_pulse_width" for t in timing.groups if t.kind == table]
    if len(found) != 1:
        pytest.fail(f"{LIB}: {len(found)} min_pulse_width {table} tables of {cell} {pin}, one expected")
    t = found[0]
    w = t.where()
    values = floats(t.complex("values")[0], w, "values")
    return floats(t.complex("index_1")[0], w, "index_1"), values


# edfxtp_1 past its midpoints; dfrtp_4 where its need dips into the ramps' floor
@pytest.mark.parametrize("cell, slew_ns", [(EDF, 0.1), (DFRTP4, 0.0665)], ids=["edfxtp_1-0.1ns", "dfrtp_4-0.0665ns"])
def test_clk_high_width_between_points_within_5_pct_or_2_ps_of_the_table(tmp_path, cell, slew_ns):
    index, values = written(cell, "CLK", "rise_constraint")
    assert slew_ns not in index  # a point between the written ones
    table_ps = interp1(index, values, slew_ns) * NS / PS

    c = cells.get(cell)
    kinds = next(k for a, t, k in build.pulse_keys(c) if a.pin == "CLK" and t == "rise_constraint")
    ctx = Context(c, kit.corner("tt_025C_1v80"), "plain", ROOT)
    load_f = build.delay_grid(c, c.delay_arcs()[0], kit.shipped_liberty("tt_025C_1v80"))[1][0] * PF
    with ctx.session(tmp_path / "run", "pulse_between") as s:
        direct_ps = build.pulse_point(ctx, s, Cache(tmp_path / "cache"), kinds, slew_ns * NS, load_f)["value_ps"]

    floor_ps = max(pulse.min_width_s(k, slew_ns * NS, ctx.th) for k in kinds) / PS
    assert direct_ps >= floor_ps - 0.1
    assert abs(table_ps - direct_ps) <= max(0.05 * direct_ps, 2.0), (direct_ps, table_ps)
