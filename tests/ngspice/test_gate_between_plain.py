"""Gate delay tables between their grid points against direct ngspice runs, plain and extracted."""

import contextlib
import os
from pathlib import Path

import pytest

from lucidflop import build, cells, kit
from lucidflop.liberty import Table, interp2
from lucidflop.liberty.parse import find_cell_text, floats, read_text
from lucidflop.spice import Cache
from lucidflop.sweep import comb
from lucidflop.sweep.context import Context

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_1v80"
NS, PF, FF, PS = 1e-9, 1e-12, 1e-15, 1e-12

# LUCIDFLOP_LIB_DIR points the test at libraries written elsewhere (its plain/ and extracted/ folders)
LIB_DIR = Path(os.environ.get("LUCIDFLOP_LIB_DIR", ROOT / "lib"))


def _library(kind: str) -> Path:
    return LIB_DIR / kind / f"{build.library_name(kind, CORNER)}.lib"


def _written(kind: str, cell: str, pin: str, related: str, sense: str, name: str) -> Table:
    path = _library(kind)
    g = find_cell_text(read_text(path), cell, str(path))
    found = []
    for p in g.subgroups("pin"):
        if p.args != (pin,):
            continue
        for t in p.subgroups("timing"):
            if (t.simple("related_pin"), t.simple("timing_sense")) != (related, sense):
                continue
            for tab in t.subgroups(name):
                w = tab.where()
                x, y = floats(tab.complex("index_1"), w, "index_1"), floats(tab.complex("index_2"), w, "index_2")
                found.append(Table(x, y, [floats(v, w, "values") for v in tab.complex("values")]))
    assert len(found) == 1, f"{path}: {len(found)} {related}->{pin} {sense} {name} tables"
    return found[0]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """open(kind, cell): the cell's context and session, one a netlist and cell, with a fresh cache."""
    folder = tmp_path_factory.mktemp("between")
    cache = Cache(folder / "cache")
    opened = {}
    with contextlib.ExitStack() as stack:
        def open_cell(kind, cell):
            if (kind, cell) not in opened:
                # the extracted netlist must be there: a missing one is a KitError, not a skip
                ctx = Context(cells.get(cell), kit.corner(CORNER), kind, ROOT)
                assert ctx.netlist.is_file()
                name = f"between_{kind}_{cell.rsplit('__', 1)[1]}"
                opened[(kind, cell)] = ctx, stack.enter_context(ctx.session(folder / "run", name))
            return opened[(kind, cell)]
        yield open_cell, cache


@pytest.mark.parametrize("kind, cell, related, slew_ns, load_ff", [
    ("plain", "inv_1", "A", 1.2452, 4.905),
    ("plain", "inv_1", "A", 0.9055, 4.905),
    ("plain", "nor2_1", "B", 1.3726, 4.482),
    ("plain", "nor2_1", "B", 1.2325, 4.406),
    ("plain", "nor2_1", "B", 1.2028, 4.482),
    ("plain", "nor2_1", "B", 0.8418, 4.482),
    ("extracted", "inv_1", "A", 1.3726, 6.245),
])
def test_cell_fall_between_grid_points_is_within_5_pct_or_2_ps(runs, kind, cell, related, slew_ns, load_ff):
    open_cell, cache = runs
    cell = f"sky130_fd_sc_hd__{cell}"
    ctx, session = open_cell(kind, cell)
    group = build.comb_group(ctx.cell, "Y", related, "negative_unate")
    direct_ps = comb.arc_point(ctx, session, cache, group, slew_ns * NS, load_ff * FF)["cell_fall_s"] / PS

    table = _written(kind, cell, "Y", related, "negative_unate", "cell_fall")
    table_ps = interp2(table, slew_ns, load_ff * FF / PF) * NS / PS
    bound_ps = max(build.DELAY_BOUND_PCT / 100.0 * direct_ps, build.DELAY_BOUND_PS)
    print(f"\n{kind} {cell} {related}->Y cell_fall at ({slew_ns} ns, {load_ff} fF): direct {direct_ps:.2f} ps, "
          f"table {table_ps:.2f} ps ({len(table.index_1)}x{len(table.index_2)}, {_library(kind)})")
    assert abs(table_ps - direct_ps) <= bound_ps
