"""sdfxtp_1 SCE setup rise after Q was loaded through SCD, against the written plain table."""

from dataclasses import replace
from pathlib import Path

import pytest

from lucidflop import cells, kit
from lucidflop.checks import unseen
from lucidflop.liberty import interp2
from lucidflop.spice import Cache
from lucidflop.sweep import flop, states
from lucidflop.sweep.context import Context

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[2]
SDF = "sky130_fd_sc_hd__sdfxtp_1"
PS, NS = 1e-12, 1e-9
POINT_NS = (0.0351, 1.185)  # CLK slew, SCE slew
SIDE = (("D", False), ("SCD", True))
# first capture with SCE high and SCD low; SCE falls and SCD rises together after it
SCD_LOAD = {"first_pin_high": True, "first_side": (("SCD", False),)}


def _scd_loaded(c: cells.Cell) -> states.State:
    found = [st for st in states.constraint_states(c, "SCE", "setup", "rise")
             if st.side == SIDE and not st.start_q_high]
    if not found:
        pytest.fail(f"{SDF} has no SCE setup rise state D=0 SCD=1 Q=0")
    return replace(found[0], **SCD_LOAD)


def test_sce_setup_rise_after_the_scd_load_within_the_gate_of_the_table(tmp_path):
    lib_path, fig_path = unseen.library_paths("plain", "tt_025C_1v80", ROOT)
    limit_ps = unseen.read_limits(ROOT / unseen.GATES).abs_ps
    library = unseen.read_library(lib_path)
    tid = unseen.TableId(SDF, "SCE", "CLK", "setup_rising", "rise_constraint")
    load = unseen.loads_from_figures(unseen.read_figures(fig_path, library))[tid]
    table_ps = interp2(library.tables[tid], *POINT_NS) * NS / PS

    c = cells.get(SDF)
    st = _scd_loaded(c)
    ctx = Context(c, kit.corner("tt_025C_1v80"), "plain", ROOT)
    with ctx.session(tmp_path / "run", "sce_scd_load") as s:
        spec = flop.ProbeSpec(st, POINT_NS[0] * NS, POINT_NS[1] * NS, load)
        direct_ps = flop.search(ctx, s, Cache(tmp_path / "cache"), spec).value_s / PS

    assert abs(direct_ps - table_ps) <= limit_ps, (direct_ps, table_ps)
    # the build solves this history among the point's states
    histories = {(x.side, x.start_q_high, x.first_pin_high, x.first_side)
                 for x in states.constraint_states(c, "SCE", "setup", "rise")}
    assert (st.side, st.start_q_high, st.first_pin_high, st.first_side) in histories
