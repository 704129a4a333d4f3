"""write_library: round trip, determinism, atomic write, rejected input; OpenSTA and Yosys read the
written file with no warning, and OpenSTA's lookups on it equal interp2.

The cell test_dff_1 carries made-up tables (tests/cases/liberty/flop_tables.json): cell_rise and
rise_transition 7x7, cell_fall and fall_transition 8x9, setup/hold 3x3 and one 3x4, min_pulse_width
1-D. The header is the kit's tt_025C_1v80 header.
"""

import copy
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lucidflop import kit
from lucidflop.liberty.header import read_cell_grids, read_header
from lucidflop.liberty.interp import interp2
from lucidflop.liberty.model import FF, Cell, Library, PgPin, Pin, Table, TestCell, TestPin, Timing
from lucidflop.liberty.parse import LibertyError, floats, parse_file
from lucidflop.liberty.write import render_library, write_library

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty"
DEL = ("input_net_transition", "total_output_net_capacitance")
VIO = ("related_pin_transition", "constrained_pin_transition")
MPW = ("related_pin_transition",)
LIB_NAME = "test_lib_tt_025C_1v80"


def kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("$PDK_ROOT is not set: the kit's tt_025C_1v80 header is needed")
    return read_header(Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def case():
    return json.loads((CASES / "flop_tables.json").read_text())


def build_library(c=None) -> Library:
    c = case() if c is None else c

    def t(key):
        d = c[key]
        return Table(d["index_1"], d.get("index_2"), d["values"])

    pg = [
        PgPin("VGND", "primary_ground", "VGND", related_bias_pin="VNB"),
        PgPin("VNB", "pwell", "VNB", physical_connection="device_layer"),
        PgPin("VPB", "nwell", "VPB", physical_connection="device_layer"),
        PgPin("VPWR", "primary_power", "VPWR", related_bias_pin="VPB"),
    ]
    cap = c["pin_capacitance_pf"]
    clk = Pin("CLK", "input", *cap["CLK"], clock=True, max_transition=1.5, timings=[
        Timing("CLK", "min_pulse_width", None, {
            "rise_constraint": t("min_pulse_width_rise_constraint"),
            "fall_constraint": t("min_pulse_width_fall_constraint")}, MPW)])
    d = Pin("D", "input", *cap["D"], timings=[
        Timing("CLK", "setup_rising", None, {
            "rise_constraint": t("setup_rise_constraint"),
            "fall_constraint": t("setup_fall_constraint")}, VIO),
        Timing("CLK", "hold_rising", None, {
            "rise_constraint": t("hold_rise_constraint"),
            "fall_constraint": t("hold_fall_constraint")}, VIO)])
    q = Pin("Q", "output", function="IQ", timings=[
        Timing("CLK", "rising_edge", "non_unate",
               {k: t(k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}, DEL)])
    cell = Cell(c["cell"], c["area_um2"], pg, [clk, d, q], ff=FF("IQ", "IQ_N", "CLK", "D"),
                comment="made-up tables for the writer tests")
    return Library(LIB_NAME, kit_header(), [cell],
                   ["generator: lucidflop tests", "run: none (made-up numbers)", "netlist: none"])


def cell_group(path, name="test_dff_1"):
    lib = parse_file(path)
    (cell,) = [g for g in lib.subgroups("cell") if g.args == (name,)]
    return lib, cell


def written_tables(cell):
    """(pin, related_pin, timing_type, table) -> (index_1, index_2, values) as written."""
    out = {}
    for pin in cell.subgroups("pin"):
        for tg in pin.subgroups("timing"):
            for tab in tg.groups:
                i1 = floats(tab.complex("index_1"), "", "index_1")
                i2 = tab.complex("index_2")
                rows = tab.complex("values")
                vals = [floats(r, "", "values") for r in rows]
                key = (pin.args[0], tg.simple("related_pin"), tg.simple("timing_type"), tab.kind)
                out[key] = (i1, None if i2 is None else floats(i2, "", "index_2"),
                            vals[0] if i2 is None else vals, tab.args[0])
    return out


# ---------------------------------------------------------------- round trip and format


def test_parses_back_to_the_same_numbers(tmp_path):
    lib = build_library()
    p = tmp_path / "t.lib"
    write_library(lib, p)
    _, cell = cell_group(p)
    got = written_tables(cell)
    want = {}
    for pin in lib.cells[0].pins:
        for tm in pin.timings:
            for name, tab in tm.tables.items():
                want[(pin.name, tm.related_pin, tm.timing_type, name)] = (tab.index_1, tab.index_2, tab.values)
    assert len(got) == len(want) == 10
    for key, (i1, i2, vals) in want.items():
        assert got[key][:3] == (i1, i2, vals), key
    assert float(cell.simple("area")) == 20.0192
    pins = {g.args[0]: g for g in cell.subgroups("pin")}
    assert [float(pins["CLK"].simple(a)) for a in ("capacitance", "rise_capacitance", "fall_capacitance")] == [0.00181, 0.00188, 0.00172]
    assert pins["CLK"].simple("clock") == "true"
    assert pins["Q"].simple("function") == "IQ"
    assert read_cell_grids(p, "test_dff_1")[("Q", "CLK", "rising_edge", "cell_fall")] == (
        case()["cell_fall"]["index_1"], case()["cell_fall"]["index_2"])


def test_header_parses_back(tmp_path):
    lib = build_library()
    p = tmp_path / "t.lib"
    write_library(lib, p)
    back = read_header(p)
    h = lib.header
    for f in h.__dataclass_fields__:
        if f in ("library_name", "lu_table_templates"):
            continue
        assert getattr(back, f) == getattr(h, f), f
    assert back.library_name == LIB_NAME


def test_templates_one_per_variables_and_size(tmp_path):
    p = tmp_path / "t.lib"
    write_library(build_library(), p)
    back = read_header(p)
    assert back.lu_table_templates == {
        "constraint_3_0_1": (MPW, ((1.0, 2.0, 3.0),)),
        "del_1_7_7": (DEL, (tuple(map(float, range(1, 8))), tuple(map(float, range(1, 8))))),
        "del_1_8_9": (DEL, (tuple(map(float, range(1, 9))), tuple(map(float, range(1, 10))))),
        "driver_waveform_template": (("input_net_transition", "normalized_voltage"), ((1.0, 2.0), (1.0, 2.0))),
        "vio_3_3_1": (VIO, ((1.0, 2.0, 3.0), (1.0, 2.0, 3.0))),
        "vio_3_4_1": (VIO, ((1.0, 2.0, 3.0), (1.0, 2.0, 3.0, 4.0))),
    }
    tabs = written_tables(cell_group(p)[1])
    assert tabs[("Q", "CLK", "rising_edge", "cell_rise")][3] == "del_1_7_7"
    assert tabs[("Q", "CLK", "rising_edge", "cell_fall")][3] == "del_1_8_9"
    assert tabs[("D", "CLK", "setup_rising", "fall_constraint")][3] == "vio_3_4_1"
    assert tabs[("CLK", "CLK", "min_pulse_width", "rise_constraint")][3] == "constraint_3_0_1"


def test_first_lines_are_the_comment(tmp_path):
    p = tmp_path / "t.lib"
    write_library(build_library(), p)
    lines = p.read_text().splitlines()
    assert lines[:5] == ["/*", " * generator: lucidflop tests", " * run: none (made-up numbers)",
                         " * netlist: none", " */"]
    assert lines[5] == f'library ("{LIB_NAME}") {{'


def test_ten_significant_digits(tmp_path):
    c = case()
    c["cell_rise"]["values"][0][0] = 0.1234567891  # 10 digits: exact
    c["cell_rise"]["values"][0][1] = 0.12345678916  # 11 digits: rounded at the 10th
    c["cell_rise"]["values"][0][2] = -0.0  # written as 0
    p = tmp_path / "t.lib"
    write_library(build_library(c), p)
    row = written_tables(cell_group(p)[1])[("Q", "CLK", "rising_edge", "cell_rise")][2][0]
    assert row[0] == 0.1234567891
    assert row[1] != 0.12345678916 and abs(row[1] - 0.12345678916) <= 5e-11
    assert '"0.1234567891, 0.1234567892, 0, ' in p.read_text()


def test_same_input_same_bytes(tmp_path):
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    write_library(build_library(), a)
    write_library(build_library(), b)  # a second, separately built Library
    assert a.read_bytes() == b.read_bytes()
    write_library(build_library(), a)  # overwrite in place
    assert a.read_bytes() == b.read_bytes()


# ---------------------------------------------------------------- rejected input, atomic write


def _break(mutate):
    lib = build_library()
    mutate(lib)
    return lib


def _q_timing(lib):
    return lib.cells[0].pins[2].timings[0]


BAD = {
    "nan value": (lambda lib: _q_timing(lib).tables["cell_rise"].values[3].__setitem__(3, math.nan), "not a finite number"),
    "inf index": (lambda lib: _q_timing(lib).tables["cell_rise"].index_2.__setitem__(6, math.inf), "not a finite number"),
    "short row": (lambda lib: _q_timing(lib).tables["cell_fall"].values[7].pop(), "values are not 8x9"),
    "missing row": (lambda lib: _q_timing(lib).tables["cell_fall"].values.pop(), "values are not 8x9"),
    "equal index points": (lambda lib: _q_timing(lib).tables["cell_rise"].index_1.__setitem__(1, 0.01), "not strictly increasing"),
    "1-D table, 2 variables": (lambda lib: setattr(lib.cells[0].pins[0].timings[0], "variables", VIO), "two variables .* but no index_2"),
    "unknown variables": (lambda lib: setattr(_q_timing(lib), "variables", ("total_output_net_capacitance", "input_net_transition")), "no lu_table_template name"),
    "unknown table": (lambda lib: _q_timing(lib).tables.__setitem__("cell_rize", _q_timing(lib).tables["cell_rise"]), "unknown tables \\['cell_rize'\\]"),
    "related_pin not a pin": (lambda lib: setattr(_q_timing(lib), "related_pin", "CK"), "related_pin 'CK' is not a pin"),
    "bad timing_sense": (lambda lib: setattr(_q_timing(lib), "timing_sense", "nonunate"), "timing_sense 'nonunate'"),
    "bad direction": (lambda lib: setattr(lib.cells[0].pins[0], "direction", "in"), "direction 'in'"),
    "power pin not a pg_pin": (lambda lib: setattr(lib.cells[0].pins[0], "related_power_pin", "VDD"), "related_power_pin 'VDD' is not a pg_pin"),
    "voltage_name not in voltage_map": (lambda lib: setattr(lib.cells[0].pg_pins[3], "voltage_name", "VDD"), "not in the voltage_map"),
    "two cells one name": (lambda lib: lib.cells.append(copy.deepcopy(lib.cells[0])), "cell names repeat"),
    "no comments": (lambda lib: lib.comments.clear(), "comments are empty"),
    "comment closes": (lambda lib: lib.comments.append("run */ x"), "holds '\\*/'"),
    "quote in function": (lambda lib: setattr(lib.cells[0].pins[2], "function", 'I"Q'), "holds a quote"),
    "extra attribute name": (lambda lib: lib.cells[0].extra_attrs.append(("dont use", True)), "'dont use' is not an attribute name"),
    "zero area": (lambda lib: setattr(lib.cells[0], "area", 0.0), "area 0.0 is not positive"),
    "negative capacitance": (lambda lib: setattr(lib.cells[0].pins[1], "capacitance", -0.001), "capacitance -0.001 is negative"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_library_fails_and_leaves_old_file(tmp_path, name):
    mutate, match = BAD[name]
    p = tmp_path / "t.lib"
    write_library(build_library(), p)
    before = p.read_bytes()
    with pytest.raises(LibertyError, match=match):
        write_library(_break(mutate), p)
    assert p.read_bytes() == before
    assert sorted(x.name for x in tmp_path.iterdir()) == ["t.lib"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        write_library(build_library(), tmp_path / "nokit" / "t.lib")
    assert list(tmp_path.iterdir()) == []


def test_render_does_not_touch_files(tmp_path):
    text = render_library(build_library())
    assert text.startswith("/*\n") and text.endswith("}\n")
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------- OpenSTA and Yosys


def run_tool(name: str, args: list[str], cwd: Path) -> tuple[int, str]:
    """Run a tool found on PATH; a missing tool fails the test (never a skip)."""
    exe = shutil.which(name)
    if exe is None:
        pytest.fail(f"{name} not found on PATH")
    # Yosys keeps a history under HOME: the tool gets a home folder of its own, as the commands' tools do
    r = subprocess.run([exe, *args], cwd=cwd, capture_output=True, text=True, env=kit.tool_env(Path(cwd) / "home"))
    return r.returncode, r.stdout + r.stderr


def warnings_in(out: str) -> list[str]:
    return [ln for ln in out.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]


def test_missing_tool_is_a_failure(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="nokit_sta not found"):
        run_tool("nokit_sta", [], tmp_path)


def test_warning_filter_catches_opensta_and_yosys_lines():
    assert warnings_in("Warning 1244: w.lib line 127, unknown timing_type bogus_type.\nok") != []
    assert warnings_in("Error: 164 e.lib line 90, syntax error") != []
    assert warnings_in("ERROR: Syntax error in liberty file on line 90.") != []
    assert warnings_in("Imported 1 cell types from liberty file.") == []


def _sta(tmp_path, tcl: str) -> str:
    write_library(build_library(), tmp_path / "t.lib")
    (tmp_path / "run.tcl").write_text(tcl)
    rc, out = run_tool("sta", ["-no_init", "-no_splash", "-exit", "run.tcl"], tmp_path)
    assert rc == 0, out
    assert warnings_in(out) == [], out
    return out


def test_opensta_reads_with_no_warning(tmp_path):
    out = _sta(tmp_path, f"""read_liberty t.lib
puts "lib_cells [llength [get_lib_cells {LIB_NAME}/*]]"
report_lib_cell {LIB_NAME}/test_dff_1
""")
    assert "lib_cells 1" in out
    # the four arcs: CLK width, D setup, D hold, CLK->Q
    for arc in ("width", "setup", "hold", "Reg Clk to Q"):
        assert re.search(rf"^\s+{arc}$", out, re.M), arc


def test_opensta_fails_on_a_garbled_library(tmp_path):
    # the check above can fail: one extra '{' in the written file is an OpenSTA error
    p = tmp_path / "t.lib"
    write_library(build_library(), p)
    p.write_text(p.read_text().replace('cell ("test_dff_1") {', 'cell ("test_dff_1") {{', 1))
    (tmp_path / "run.tcl").write_text("read_liberty t.lib\n")
    rc, out = run_tool("sta", ["-no_init", "-no_splash", "-exit", "run.tcl"], tmp_path)
    assert rc != 0 and warnings_in(out) != []


TOP_V = """module top (clk, d, q);
  input clk, d;
  output q;
  test_dff_1 r1 (.CLK(clk), .D(d), .Q(q));
endmodule
"""


@pytest.mark.parametrize(
    "clk_slew, d_slew, load",
    [
        (0.2, 0.3, 0.005),  # off grid in both axes
        (1.2, 1.0, 0.1),  # last interval of both axes (7x7 and 8x9)
        (2.0, 1.8, 0.2),  # outside: extrapolated
    ],
)
def test_opensta_lookup_equals_interp2(tmp_path, clk_slew, d_slew, load):
    (tmp_path / "top.v").write_text(TOP_V)
    out = _sta(tmp_path, f"""read_liberty t.lib
read_verilog top.v
link_design top
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition {clk_slew} [get_clocks clk]
set_input_transition {d_slew} [get_ports d]
set_input_delay 0 -clock clk [get_ports d]
set_load {load} [get_ports q]
set_output_delay 0 -clock clk [get_ports q]
report_checks -rise_to [get_ports q] -format full -digits 6 -fields {{slew}}
report_checks -fall_to [get_ports q] -format full -digits 6 -fields {{slew}}
report_checks -rise_to [get_pins r1/D] -format full -digits 6
report_checks -fall_to [get_pins r1/D] -format full -digits 6
report_checks -rise_to [get_pins r1/D] -path_delay min -format full -digits 6
report_checks -fall_to [get_pins r1/D] -path_delay min -format full -digits 6
""")
    q_lines = re.findall(r"^\s+(\S+)\s+(\S+)\s+\S+ ([\^v]) r1/Q \(test_dff_1\)$", out, re.M)
    lib_lines = re.findall(r"^\s+(\S+)\s+\S+\s+library (setup|hold) time$", out, re.M)
    assert [e for _, _, e in q_lines] == ["^", "v"], out
    assert [k for _, k in lib_lines] == ["setup", "setup", "hold", "hold"], out
    c = case()

    def look(key, x, y):
        d = c[key]
        return interp2(Table(d["index_1"], d["index_2"], d["values"]), x, y)

    (rise_slew, rise_delay, _), (fall_slew, fall_delay, _) = q_lines
    tol = 2e-6  # OpenSTA prints 6 decimals and computes in float
    assert float(rise_delay) == pytest.approx(look("cell_rise", clk_slew, load), abs=tol)
    assert float(rise_slew) == pytest.approx(look("rise_transition", clk_slew, load), abs=tol)
    assert float(fall_delay) == pytest.approx(look("cell_fall", clk_slew, load), abs=tol)
    assert float(fall_slew) == pytest.approx(look("fall_transition", clk_slew, load), abs=tol)
    # setup shows as a negative adjustment of the required time; hold as itself
    (s_r, _), (s_f, _), (h_r, _), (h_f, _) = lib_lines
    assert -float(s_r) == pytest.approx(look("setup_rise_constraint", clk_slew, d_slew), abs=tol)
    assert -float(s_f) == pytest.approx(look("setup_fall_constraint", clk_slew, d_slew), abs=tol)
    assert float(h_r) == pytest.approx(look("hold_rise_constraint", clk_slew, d_slew), abs=tol)
    assert float(h_f) == pytest.approx(look("hold_fall_constraint", clk_slew, d_slew), abs=tol)


def test_yosys_reads_with_no_warning(tmp_path):
    write_library(build_library(), tmp_path / "t.lib")
    rc, out = run_tool("yosys", ["-p", "read_liberty -lib t.lib"], tmp_path)
    assert rc == 0, out
    assert warnings_in(out) == [], out
    assert "Imported 1 cell types from liberty file." in out


def test_yosys_fails_on_a_garbled_library(tmp_path):
    p = tmp_path / "t.lib"
    write_library(build_library(), p)
    p.write_text(p.read_text().replace('cell ("test_dff_1") {', 'cell ("test_dff_1") {{', 1))
    rc, out = run_tool("yosys", ["-p", "read_liberty -lib t.lib"], tmp_path)
    assert rc != 0 and warnings_in(out) != []


# ---------------------------------------------------------------- `when`


def build_xor() -> Library:
    """An xor whose A arcs are split by `when`, on made-up tables."""
    c = case()

    def delay(related, sense, when=None):
        tabs = {n: Table(c[n]["index_1"], c[n]["index_2"], c[n]["values"]) for n in ("cell_rise", "rise_transition")}
        tabs.update({"cell_fall": tabs["cell_rise"], "fall_transition": tabs["rise_transition"]})
        return Timing(related, "combinational", sense, tabs, DEL, when=when)

    xor = Cell("test_xor2_1", 8.7584, [PgPin("VGND", "primary_ground", "VGND"), PgPin("VPWR", "primary_power", "VPWR")], [
        Pin("A", "input", 0.0024),
        Pin("B", "input", 0.0023),
        Pin("X", "output", function="(A^B)", timings=[
            delay("A", "positive_unate", when="!B"), delay("A", "negative_unate", when="B"), delay("B", "non_unate")]),
    ])
    return Library("test_other_tt_025C_1v80", kit_header(), [xor],
                   ["generator: lucidflop tests", "run: none (made-up numbers)"])


def test_when_read_by_opensta_and_yosys(tmp_path):
    p = tmp_path / "o.lib"
    write_library(build_xor(), p)
    assert 'when : "!B" ;' in p.read_text()
    (tmp_path / "run.tcl").write_text("read_liberty o.lib\nreport_lib_cell test_other_tt_025C_1v80/test_xor2_1\n")
    rc, out = run_tool("sta", ["-no_init", "-no_splash", "-exit", "run.tcl"], tmp_path)
    assert rc == 0 and warnings_in(out) == [], out
    assert re.search(r"^\s+combinational$", out, re.M), out
    rc, out = run_tool("yosys", ["-p", "read_liberty -lib o.lib"], tmp_path)
    assert rc == 0 and warnings_in(out) == [], out
    assert "Imported 1 cell types from liberty file." in out


def test_one_row_table_parses_back(tmp_path):
    c = case()
    c["cell_rise"] = {"index_1": [0.05], "index_2": [0.001, 0.01, 0.1], "values": [[0.2, 0.25, 0.61]]}
    p = tmp_path / "t.lib"
    write_library(build_library(c), p)
    i1, i2, vals, tpl = written_tables(cell_group(p)[1])[("Q", "CLK", "rising_edge", "cell_rise")]
    assert (i1, i2, vals, tpl) == ([0.05], [0.001, 0.01, 0.1], [[0.2, 0.25, 0.61]], "del_1_1_3")


# -- test_cell of a scan flop ---------------------------------------------------------------------------
def _scan_library(signal_type="test_scan_in") -> Library:
    lib = build_library()
    cell = lib.cells[0]
    cell.name = "test_sdff_1"
    cell.ff = FF("IQ", "IQ_N", "CLK", "(D&!SCE) | (SCD&SCE)")
    cell.pins += [Pin("SCD", "input", 0.0017), Pin("SCE", "input", 0.0033)]
    cell.test_cell = TestCell(FF("IQ", "IQ_N", "CLK", "D"), [
        TestPin("CLK", "input"), TestPin("D", "input"), TestPin("Q", "output", "IQ", "test_scan_out"),
        TestPin("SCD", "input", signal_type=signal_type), TestPin("SCE", "input", signal_type="test_scan_enable")])
    return lib


def test_test_cell_is_written_and_read_by_opensta_and_yosys(tmp_path):
    p = tmp_path / "s.lib"
    write_library(_scan_library(), p)
    (cell,) = [g for g in parse_file(p).subgroups("cell") if g.args == ("test_sdff_1",)]
    (test,) = cell.subgroups("test_cell")
    (ff,) = test.subgroups("ff")
    assert ff.simple("next_state") == "D" and cell.subgroups("ff")[0].simple("next_state") == "(D&!SCE) | (SCD&SCE)"
    assert {p.args[0]: p.simple("signal_type") for p in test.subgroups("pin")} == {
        "CLK": None, "D": None, "Q": "test_scan_out", "SCD": "test_scan_in", "SCE": "test_scan_enable"}
    (tmp_path / "run.tcl").write_text(f"read_liberty s.lib\nreport_lib_cell {LIB_NAME}/test_sdff_1\n")
    rc, out = run_tool("sta", ["-no_init", "-no_splash", "-exit", "run.tcl"], tmp_path)
    assert rc == 0 and warnings_in(out) == [], out
    rc, out = run_tool("yosys", ["-p", "read_liberty -lib s.lib"], tmp_path)
    assert rc == 0 and warnings_in(out) == [], out


@pytest.mark.parametrize("mutate, message", [
    (lambda lib: setattr(lib.cells[0].test_cell.pins[3], "signal_type", "scan_in"), "signal_type 'scan_in'"),
    (lambda lib: setattr(lib.cells[0].test_cell.pins[3], "name", "SCX"), "name no pin of the cell"),
    (lambda lib: setattr(lib.cells[0].test_cell, "pins", lib.cells[0].test_cell.pins[:2]), "no pin with a signal_type"),
    (lambda lib: setattr(lib.cells[0], "ff", None), "test_cell on a cell with no ff"),
])
def test_a_garbled_test_cell_fails(tmp_path, mutate, message):
    lib = _scan_library()
    mutate(lib)
    with pytest.raises(LibertyError, match=message):
        render_library(lib)
