"""The latch and clock gate groups as the kit writes them for dlxtp_1 and dlclkp_1, on made-up tables
(tests/cases/liberty/latch_gate_tables.json): OpenSTA and Yosys read them, they parse back, and a cell
the writer must refuse fails with one line."""

import json
import re
from pathlib import Path

import pytest

from lucidflop.liberty.model import FF, Cell, Latch, Library, PgPin, Pin, Statetable, Table, Timing
from lucidflop.liberty.parse import LibertyError, floats, parse_file
from lucidflop.liberty.write import render_library, write_library

from test_liberty_write import DEL, MPW, VIO, kit_header, run_tool, warnings_in

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty"
LIB_NAME = "test_latch_gate_tt_025C_1v80"
LATCH, GATE = "test_dlxtp_1", "test_dlclkp_1"
SENSES = {("Q", "D"): "positive_unate", ("Q", "GATE"): "non_unate", ("GCLK", "CLK"): "positive_unate"}


def case():
    return json.loads((CASES / "latch_gate_tables.json").read_text())


def timings(c: dict, cell: str, pin: str) -> list[Timing]:
    """Every timing group of one pin, from the case's "CELL PIN RELATED TIMING_TYPE TABLE" keys."""
    groups: dict[tuple[str, str], dict[str, Table]] = {}
    for key, d in c["tables"].items():
        cell_key, pin_name, related, timing_type, table = key.split()
        if (cell_key, pin_name) == (cell, pin):
            groups.setdefault((related, timing_type), {})[table] = Table(d["index_1"], d.get("index_2"), d["values"])
    out = []
    for (related, timing_type), tables in groups.items():
        if timing_type == "min_pulse_width":
            output = "Q" if cell == "dlxtp" else "GCLK"
            out.append(Timing(related, timing_type, None, tables, MPW, related_output_pin=output))
        elif "cell_rise" in tables:
            out.append(Timing(related, timing_type, SENSES[(pin, related)], tables, DEL))
        else:
            out.append(Timing(related, timing_type, None, tables, VIO))
    return out


def build_library() -> Library:
    c = case()
    cap = c["pin_capacitance_pf"]

    def pg():
        return [PgPin("VGND", "primary_ground", "VGND"), PgPin("VPWR", "primary_power", "VPWR")]

    latch = Cell(LATCH, c["area_um2"]["dlxtp"], pg(), [
        Pin("D", "input", cap["dlxtp D"], timings=timings(c, "dlxtp", "D")),
        Pin("GATE", "input", cap["dlxtp GATE"], clock=True, timings=timings(c, "dlxtp", "GATE")),
        Pin("Q", "output", function="IQ", timings=timings(c, "dlxtp", "Q")),
    ], latch=Latch("IQ", "IQ_N", enable="GATE", data_in="D"))
    gate = Cell(GATE, c["area_um2"]["dlclkp"], pg(), [
        Pin("CLK", "input", cap["dlclkp CLK"], clock=True, clock_gate_clock_pin=True,
            timings=timings(c, "dlclkp", "CLK")),
        Pin("GATE", "input", cap["dlclkp GATE"], clock_gate_enable_pin=True, timings=timings(c, "dlclkp", "GATE")),
        Pin("GCLK", "output", clock_gate_out_pin=True, state_function="(CLK*M0)",
            timings=timings(c, "dlclkp", "GCLK")),
        Pin("M0", "internal", internal_node="M0"),
    ], statetable=Statetable("CLK GATE", "M0", ["L L : - : L", "L H : - : H", "H - : - : N"]),
        clock_gating_integrated_cell="latch_posedge")
    return Library(LIB_NAME, kit_header(), [latch, gate], ["generator: lucidflop tests", "run: none (made-up numbers)"])


def test_case_corners_all_differ():
    # a swapped or transposed index must change some number that a test reads
    for key, d in case()["tables"].items():
        v = d["values"]
        corners = [v[0], v[-1]] if "index_2" not in d else [v[0][0], v[0][-1], v[-1][0], v[-1][-1]]
        assert len(set(corners)) == len(corners), key


def test_opensta_and_yosys_read_with_no_warning(tmp_path):
    write_library(build_library(), tmp_path / "l.lib")
    (tmp_path / "run.tcl").write_text(f"read_liberty l.lib\nreport_lib_cell {LIB_NAME}/{LATCH}\n"
                                      f"report_lib_cell {LIB_NAME}/{GATE}\n")
    rc, out = run_tool("sta", ["-no_init", "-no_splash", "-exit", "run.tcl"], tmp_path)
    assert rc == 0 and warnings_in(out) == [], out
    for arc in ("setup", "hold", "width", "Latch D to Q", "Latch En to Q", "combinational"):
        assert re.search(rf"^\s+{arc}$", out, re.M), (arc, out)
    rc, out = run_tool("yosys", ["-p", "read_liberty -lib l.lib"], tmp_path)
    assert rc == 0 and warnings_in(out) == [], out
    assert "Imported 2 cell types from liberty file." in out


def test_groups_parse_back(tmp_path):
    p = tmp_path / "l.lib"
    lib = build_library()
    write_library(lib, p)
    assert 'table : "L L : - : L,L H : - : H,H - : - : N" ;' in p.read_text()
    cells = {g.args[0]: g for g in parse_file(p).subgroups("cell")}
    (latch,) = cells[LATCH].subgroups("latch")
    assert (latch.args, latch.simple("data_in"), latch.simple("enable")) == (("IQ", "IQ_N"), "D", "GATE")
    (table,) = cells[GATE].subgroups("statetable")
    assert table.args == ("CLK GATE", "M0")
    assert table.simple("table").split(",") == lib.cells[1].statetable.rows
    assert cells[GATE].simple("clock_gating_integrated_cell") == "latch_posedge"

    pins = {(cell, g.args[0]): g for cell in cells for g in cells[cell].subgroups("pin")}
    assert pins[GATE, "CLK"].simple("clock_gate_clock_pin") == "true" and pins[GATE, "CLK"].simple("clock") == "true"
    assert pins[GATE, "GATE"].simple("clock_gate_enable_pin") == "true"
    gclk, m0 = pins[GATE, "GCLK"], pins[GATE, "M0"]
    assert (gclk.simple("clock_gate_out_pin"), gclk.simple("state_function"), gclk.simple("function")) == (
        "true", "(CLK*M0)", None)
    assert [m0.simple(a) for a in ("direction", "internal_node", "related_power_pin", "related_ground_pin")] == [
        "internal", "M0", "VPWR", "VGND"]

    # every timing group and table as built
    want = {}
    for cell in lib.cells:
        for pin in cell.pins:
            for t in pin.timings:
                for name, tab in t.tables.items():
                    want[cell.name, pin.name, t.related_pin, t.timing_type, name] = (
                        t.timing_sense, t.related_output_pin, tab.index_1, tab.index_2, tab.values)
    got = {}
    for (cell, pin), g in pins.items():
        for tg in g.subgroups("timing"):
            for tab in tg.groups:
                i2 = tab.complex("index_2")
                rows = [floats(r, "", "values") for r in tab.complex("values")]
                got[cell, pin, tg.simple("related_pin"), tg.simple("timing_type"), tab.kind] = (
                    tg.simple("timing_sense"), tg.simple("related_output_pin"), floats(tab.complex("index_1"), "", ""),
                    None if i2 is None else floats(i2, "", ""), rows if i2 is not None else rows[0])
    assert len(got) == len(want) == 22
    assert got == want


@pytest.mark.parametrize("mutate, message", [
    (lambda lib: setattr(lib.cells[0], "ff", FF("IQ", "IQ_N", "GATE", "D")),
     f"{LATCH}: ff and latch given; a cell holds at most one of ff, latch, statetable"),
    (lambda lib: setattr(lib.cells[0].latch, "enable", "G"),
     re.escape(f"{LATCH}: latch enable 'G' is not a function of the cell's input pins ['D', 'GATE']")),
    (lambda lib: setattr(lib.cells[0].latch, "data_in", "!Q"),
     re.escape(f"{LATCH}: latch data_in '!Q' is not a function of the cell's input pins ['D', 'GATE']")),
    (lambda lib: setattr(lib.cells[0].pins[1].timings[0], "related_output_pin", "D"),
     "related_output_pin 'D' is not an output pin of the cell \\['Q'\\]"),
    (lambda lib: setattr(lib.cells[1], "clock_gating_integrated_cell", None),
     f"{GATE}/CLK: clock_gate_clock_pin on a cell with no clock_gating_integrated_cell"),
    (lambda lib: setattr(lib.cells[1], "clock_gating_integrated_cell", "latch_posedge_precontrol"),
     "clock_gating_integrated_cell 'latch_posedge_precontrol' is not one of"),
    (lambda lib: setattr(lib.cells[1].pins[1], "clock_gate_enable_pin", False),
     "needs one pin with clock_gate_enable_pin, found \\[\\]"),
    (lambda lib: setattr(lib.cells[1].pins[2], "function", "CLK"),
     f"{GATE}/GCLK: both function and state_function given"),
    (lambda lib: setattr(lib.cells[1].pins[2], "state_function", "(CLK*M1)"),
     "state_function '\\(CLK\\*M1\\)' names \\['M1'\\]"),
    (lambda lib: setattr(lib.cells[1].pins[3], "internal_node", None),
     f"{GATE}/M0: an internal pin with no internal_node"),
    (lambda lib: lib.cells[1].statetable.rows.append("L : - : L"), "statetable row 'L : - : L' is not 2 input values"),
    (lambda lib: lib.cells[1].pins[1].extra_attrs.append(("clock_gate_enable_pin", "true")),
     "clock_gate_enable_pin given in extra_attrs; it is a field of Pin"),
])
def test_a_cell_the_writer_must_refuse_fails_with_one_line(mutate, message):
    lib = build_library()
    mutate(lib)
    with pytest.raises(LibertyError, match=message) as e:
        render_library(lib)
    assert "\n" not in str(e.value)


def test_a_combinational_cell_holds_no_state_group():
    lib = build_library()
    lib.cells[0] = Cell("test_buf_1", 3.75, lib.cells[0].pg_pins, [
        Pin("A", "input", 0.0017), Pin("X", "output", function="A", timings=lib.cells[0].pins[2].timings[:1])])
    lib.cells[0].pins[1].timings[0].related_pin = "A"
    text = render_library(lib)
    assert 'cell ("test_buf_1")' in text and text.count("latch (") == 0
