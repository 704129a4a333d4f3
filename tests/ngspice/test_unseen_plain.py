"""An unseen point of the committed plain library against a second simulation: the setup rise table at
its inside rule point, against a sweep of 1 ps steps around the direct answer in every state. Catches
a swapped rise and fall table, a sign error of the offset or a table off by more than the gate."""

from dataclasses import replace
from pathlib import Path

import pytest

from lucidflop import cells, kit
from lucidflop.checks import unseen
from lucidflop.liberty import interp2
from lucidflop.spice import Cache
from lucidflop.sweep import flop, states, table
from lucidflop.sweep.context import Context

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[2]
PS, NS = 1e-12, 1e-9


def test_setup_rise_at_an_unseen_point_against_a_1_ps_sweep(tmp_path):
    lib_path, fig_path = unseen.library_paths("plain", "tt_025C_1v80", ROOT)
    limits = unseen.read_limits(ROOT / unseen.GATES)
    library = unseen.read_library(lib_path)
    tid = unseen.TableId("sky130_fd_sc_hd__dfxtp_1", "D", "CLK", "setup_rising", "rise_constraint")
    rise, fall = library.tables[tid], library.tables[replace(tid, table="fall_constraint")]
    p = next(p for p in unseen.rule_points(tid, rise, limits.fractions, limits.per_table) if p.rule == "inside")
    load = unseen.loads_from_figures(unseen.read_figures(fig_path, library))[tid]
    c = cells.get(p.table.cell)
    ctx = Context(c, kit.corner("tt_025C_1v80"), "plain", ROOT)
    cache = Cache(tmp_path / "cache")
    rs, cs = p.related_ns * NS, p.constrained_ns * NS
    with ctx.session(tmp_path / "run", "unseen_sweep") as s:
        point = flop.solve_point(ctx, s, cache, p.table.pin, "setup", "rise", rs, cs, load)
        direct = point.worst.value_s
        for st in states.constraint_states(c, p.table.pin, "setup", "rise"):
            res = next(r for r in point.results if r.state.name == st.name)
            spec = flop.ProbeSpec(st, rs, cs, load)
            for k in range(-3, 4):
                off = round(direct / PS) * PS + k * PS
                if res.fail_offset_s < off < res.value_s:
                    continue  # inside the state's own 0.1 ps bracket: either answer is right
                row = flop.judge(ctx, s, cache, spec, res.reference, off)
                # the sweep's pass/fail edge is the state's own bisection answer, to 1 ps
                assert row.passed == (off >= res.value_s), (st.name, k, off / PS, res.value_s / PS)
        # the gate's own answer: later states probed once at the larger value, searched only where they fail
        table_ps = interp2(rise, p.related_ns, p.constrained_ns) * NS / PS
        key = table.TableKey(p.table.pin, "setup", "rise")
        refs, _ = table.column_references(ctx, s, cache, key, rs, cs, load)
        warm = {name: (table_ps * PS, unseen.WARM_HALF_S) for name in refs}
        gate = table.solve_point(ctx, s, cache, key, rs, cs, load, refs, warm)
        assert abs(gate["value_ps"] - direct / PS) <= 0.2
    assert abs(table_ps - direct / PS) <= 3.0
    # the fall table at the same point is another number: a swap would miss
    assert abs(interp2(fall, p.related_ns, p.constrained_ns) * NS / PS - direct / PS) > 3.0
    assert direct > 0  # setup rise of dfxtp_1 at these slews is positive: a sign error would show
