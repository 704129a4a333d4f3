"""Yosys maps the register and counter designs onto each committed library and onto a stand-in with the
kit's gates; a library, log or stat file that is wrong must fail."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from lucidflop.errors import LucidflopError
from lucidflop.liberty.parse import parse_file
from lucidflop.sta import ScriptError, mapping, render

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "mapping"
REGISTERS = CASES / "registers.v"
COUNTER = CASES / "counter.v"
DFR, EDF = "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__edfxtp_1"
NO_FLOP = CASES / "no_flop.lib"
LATCH = CASES / "latch.lib"
DFX, DLX = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1"
LIBRARIES = [ROOT / "lib/extracted/lucidflop_extracted_tt_025C_1v80.lib",
             ROOT / "lib/plain/lucidflop_plain_tt_025C_1v80.lib"]
GATES = [f"sky130_fd_sc_hd__{name}" for name in
         ("inv_1", "buf_1", "nand2_1", "nor2_1", "mux2i_1", "fa_2", "a221oi_1", "xor2_1")]

CLEAN_LOG = """Suppressed Warning: Latch inferred for signal `\\registers.\\latched' from process `\\registers.$proc$31$5'
3. Executing DFFLIBMAP pass (mapping DFF/DLATCH cells to sequential cells from liberty file).
  cell sky130_fd_sc_hd__dfxtp_1 (noninv, pins=3, area=20.02) is a direct match for cell type $_DFF_P_.
  final dff cell mappings:
    unmapped dff/dlatch cell: $_DFF_N_
    \\sky130_fd_sc_hd__dfxtp_1 _DFF_P_ (.CLK( C), .D( D), .Q( Q));
"""


@pytest.mark.parametrize("liberty", LIBRARIES, ids=lambda p: p.parent.name)
def test_committed_library_maps_the_cleared_and_enabled_registers(liberty, tmp_path):
    result = mapping.run(liberty, REGISTERS, "registers", tmp_path)
    assert result.cells == {DFX: 4, DFR: 1, EDF: 1, DLX: 1}
    area = {c.args[0]: float(c.simple("area")) for c in parse_file(liberty).subgroups("cell")}
    # stat prints the area with six decimals
    assert result.area == pytest.approx(4 * area[DFX] + area[DFR] + area[EDF] + area[DLX], abs=5e-7)
    assert dict(result.registers) == {"stages[0]": DFX, "stages[1]": DFX, "stages[2]": DFX, "stages[3], q": DFX,
                                      "cleared": DFR, "held": EDF, "latched": DLX}
    assert result.gaps == []


def _span(text: str, cell: str) -> tuple[int, int]:
    """Start and end of one cell group in a library's text."""
    start = text.index(f'cell ("{cell}")')
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return start, k + 1
        k += 1


def _without(text: str, cell: str) -> str:
    """The library text less one cell group."""
    start, end = _span(text, cell)
    return text[:start] + text[end:]


def _with_gates(path: Path, gates: list[str], less: tuple[str, ...] = ()) -> Path:
    """Our plain library keeping only the given gates (and less the cells named), written to path."""
    text = LIBRARIES[1].read_text()
    for cell in [g for g in GATES if g not in gates] + list(less):
        text = _without(text, cell)
    path.write_text(text)
    return path


def test_a_library_with_a_latch_cell_maps_the_latch(tmp_path):
    result = mapping.run(LATCH, REGISTERS, "registers", tmp_path)
    assert result.cells == {"nokit_dfxtp_1": 4, "nokit_dfrtp_4": 1, "nokit_edfxtp_1": 1, "nokit_dlxtp_1": 1}
    assert result.area == 4 * 20.5 + 28.5 + 30.5 + 15.5
    assert dict(result.registers)["latched"] == "nokit_dlxtp_1" and result.gaps == []


def test_check_output_names_the_latch_or_its_gap(tmp_path):
    def check(liberty):
        r = subprocess.run([sys.executable, "-m", "lucidflop.cli", "check", "mapping", "--lib", str(liberty),
                            "--design", str(REGISTERS)], capture_output=True, text=True, cwd=tmp_path)
        assert r.returncode == 0, r.stderr
        return r.stdout.splitlines()

    no_latch = tmp_path / "no_latch.lib"
    no_latch.write_text(_without(LIBRARIES[1].read_text(), DLX))
    gap = check(no_latch)
    assert "latched                          none ($_DLATCH_P_ left)" in gap
    assert gap[-1] == ("known gap: the library holds no cell with a latch group, so latch latched ($_DLATCH_P_) "
                       "stays unmapped")
    mapped = check(LATCH)
    assert "latched                          nokit_dlxtp_1" in mapped and mapped[-1] == "no internal cell left"


def test_a_library_without_the_enable_flop_leaves_the_enable_as_glue(tmp_path):
    # dfflibmap splits the enable into dfxtp_1 and a $_MUX_, which waits for the gates as the counter's glue does
    less = _with_gates(tmp_path / "less.lib", [], less=(EDF,))
    result = mapping.run(less, REGISTERS, "registers", tmp_path / "runs")
    assert dict(result.registers)["held"] == DFX and result.glue == {"$_MUX_": 1}


@pytest.mark.parametrize("liberty", LIBRARIES, ids=lambda p: p.parent.name)
def test_counter_maps_fully_onto_the_committed_library(liberty, tmp_path):
    result = mapping.run(liberty, COUNTER, root=tmp_path)
    names = {cell.args[0] for cell in parse_file(liberty).subgroups("cell")}
    assert set(result.cells) <= names and set(result.cells) & set(GATES)
    assert dict(result.registers) == {f"count[{i}]": DFR for i in range(4)}
    assert result.glue == {} and result.gaps == []


def test_counter_on_a_library_without_gates_names_the_glue_gap(tmp_path):
    gateless = _with_gates(tmp_path / "gateless.lib", [])
    r = subprocess.run([sys.executable, "-m", "lucidflop.cli", "check", "mapping", "--lib", str(gateless),
                        "--design", str(COUNTER)], capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert lines[0].startswith("counter (") and f"count[3]                         {DFR}" in lines
    assert lines[-1].startswith("known gap: the library holds no combinational cell, so abc does not run and "
                                "the glue logic stays as internal cells: ")
    assert "$_XOR_ x" in lines[-1] and "$_MUX_ x4" in lines[-1]


def test_library_that_abc_refuses_fails_with_abc_reason(tmp_path):
    # With the SCL cache on, ABC's conversion of a library with two gates wrote nothing and Yosys warned
    # "failed to rename ... falling back to liberty format"; now ABC's own refusal ends the run.
    two = _with_gates(tmp_path / "two_gates.lib", [GATES[0], GATES[2]])
    with pytest.raises(mapping.MappingError, match=r"fewer than three gate functions .*"
                                                   r"Library with only 2 cell classes cannot be used"):
        mapping.run(two, COUNTER, root=tmp_path / "runs")
    log = (tmp_path / "runs" / "two_gates" / "yosys.log").read_text()
    assert "SCL cache disabled" in log and "failed to rename" not in log


def test_library_rewritten_in_place_maps_from_its_new_text(tmp_path):
    # The SCL cache was named after the path and trusted while newer than the file, so a library rewritten
    # with an older time stamp was mapped from its old cells.
    library = tmp_path / "rewritten.lib"
    library.write_text(LIBRARIES[1].read_text())
    assert "sky130_fd_sc_hd__xor2_1" in mapping.run(library, COUNTER, root=tmp_path / "first").cells
    stamp = library.stat().st_mtime_ns
    library.write_text(_without(LIBRARIES[1].read_text(), "sky130_fd_sc_hd__xor2_1"))
    os.utime(library, ns=(stamp - 10**9, stamp - 10**9))
    result = mapping.run(library, COUNTER, root=tmp_path / "second")
    assert "sky130_fd_sc_hd__xor2_1" not in result.cells and result.glue == {}


def test_yosys_warning_fails(tmp_path):
    design = tmp_path / "warned.v"
    design.write_text("module warned(input a, input b, output y);\n    assign y = a;\n    assign y = b;\nendmodule\n")
    with pytest.raises(mapping.MappingError, match="first: Warning: multiple conflicting drivers"):
        mapping.run(LIBRARIES[1], design, root=tmp_path / "runs")


def test_library_without_flop_names_the_unmapped_flop(tmp_path):
    with pytest.raises(mapping.MappingError, match=r"no_flop\.lib: .*unmapped flop \$_DFF_P_"):
        mapping.run(NO_FLOP, REGISTERS, "registers", tmp_path)


def test_garbled_library_fails_with_exit_1(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("nokit_garbled") {\n    cell ("nokit_inv") {\n        area 3.5 ;\n    }\n}\n')
    with pytest.raises(LucidflopError, match="garbled.lib:3"):
        mapping.run(garbled, REGISTERS, "registers", tmp_path / "runs")
    r = subprocess.run([sys.executable, "-m", "lucidflop.cli", "check", "mapping", "--lib", str(garbled),
                        "--design", str(REGISTERS)], capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 1 and "garbled.lib:3" in r.stderr


def test_missing_files_fail(tmp_path):
    with pytest.raises(mapping.MappingError, match="missing Liberty file"):
        mapping.run(tmp_path / "nokit.lib", REGISTERS, "registers", tmp_path)
    with pytest.raises(mapping.MappingError, match="missing design file"):
        mapping.run(LIBRARIES[0], tmp_path / "nokit.v", "registers", tmp_path)


def test_missing_yosys_is_one_line_and_exit_2(tmp_path):
    env = {**os.environ, "PATH": str(tmp_path)}
    r = subprocess.run([sys.executable, "-m", "lucidflop.cli", "check", "mapping", "--lib", str(LIBRARIES[0]),
                        "--design", str(REGISTERS)], capture_output=True, text=True, env=env, cwd=tmp_path)
    assert r.returncode == 2
    assert r.stderr.strip() == "lucidflop: missing tool: yosys is not on PATH"


def test_log_warning_or_error_fails():
    mapping.check_log(CLEAN_LOG, Path("x.lib"))
    warned = CLEAN_LOG + "Warning: wire '\\stages' is assigned in a block at registers.v:14.9-14.35.\n"
    with pytest.raises(mapping.MappingError, match="x.lib: .*first: Warning: wire"):
        mapping.check_log(warned, Path("x.lib"))
    with pytest.raises(mapping.MappingError, match="ERROR: Module"):
        mapping.check_log(CLEAN_LOG + "ERROR: Module `\\nokit' not found!\n", Path("x.lib"))


def test_abc_line_only_for_a_library_with_gates(tmp_path):
    gateless = _with_gates(tmp_path / "gateless.lib", [])
    flops_only = mapping.script(parse_file(gateless), gateless, REGISTERS, "registers")
    assert f'\nabc -liberty "{LIBRARIES[1]}"\n' in mapping.script(parse_file(LIBRARIES[1]), LIBRARIES[1], REGISTERS,
                                                                  "registers")
    with_gate = mapping.script(parse_file(NO_FLOP), NO_FLOP, REGISTERS, "registers")
    assert not [line for line in flops_only.splitlines() if line.startswith("abc")]
    assert f'\nabc -liberty "{NO_FLOP}"\n' in with_gate
    assert with_gate.index("libcache -scl -disable\n") < with_gate.index("abc -liberty")
    assert f'dfflibmap -liberty "{NO_FLOP}"' in with_gate and "synth -top registers" in with_gate
    with pytest.raises(ScriptError, match=r"missing \['abc', 'put_back', 'set_aside'\]"):
        render("map", design=REGISTERS, top="registers", liberty=NO_FLOP)
    with pytest.raises(ScriptError, match=r"unused \['corner'\]"):
        render("map", design=REGISTERS, top="registers", liberty=NO_FLOP, abc="", set_aside="", put_back="",
               corner="tt")


def test_latches_set_aside_only_for_a_library_without_a_latch_cell(tmp_path):
    no_latch = tmp_path / "no_latch.lib"
    no_latch.write_text(_without(LIBRARIES[1].read_text(), DLX))
    flops_only = mapping.script(parse_file(no_latch), no_latch, REGISTERS, "registers")
    aside = "chtype -map $_DLATCH_P_ $__kept_DLATCH_P_\nchtype -map $_DLATCH_N_ $__kept_DLATCH_N_\n"
    assert f'{aside}dfflibmap -liberty "{no_latch}"\nchtype -map $__kept_DLATCH_P_ $_DLATCH_P_\n' in flops_only
    for liberty in (LATCH, LIBRARIES[1]):
        assert "chtype" not in mapping.script(parse_file(liberty), liberty, REGISTERS, "registers")


def test_internal_cell_left_in_stat_fails(tmp_path):
    good = {"design": {"num_cells_by_type": {DFX: 4}, "area": 80.0768}}
    assert mapping.stat_cells(good, Path("x.lib")) == ({DFX: 4}, 80.0768, {})
    with pytest.raises(mapping.MappingError, match=f"x.lib: .*cells that the library does not: {DFX} x4"):
        mapping.stat_cells(good, Path("x.lib"), library_cells={DFR})
    left = {"design": {"num_cells_by_type": {DFX: 3, "$_DFF_P_": 1, "$_AND_": 2}, "area": 60.0576}}
    with pytest.raises(mapping.MappingError,
                       match=r"x.lib: .*unmapped cell \$_AND_ x2, unmapped flop \$_DFF_P_ x1"):
        mapping.stat_cells(left, Path("x.lib"))
    # a latch may stay only as a gap
    latch = {"design": {"num_cells_by_type": {DFX: 4, "$_DLATCH_P_": 1}, "area": 80.0768}}
    assert mapping.stat_cells(latch, Path("x.lib"), mapping.LATCH_TYPES) == ({DFX: 4}, 80.0768,
                                                                               {"$_DLATCH_P_": 1})
    with pytest.raises(mapping.MappingError, match=r"x.lib: .*: unmapped latch \$_DLATCH_P_ x1 \(latched\)$"):
        mapping.stat_cells(latch, Path("x.lib"), (), {"$_DLATCH_P_": ["latched"]})
    # glue may stay only while the library holds no gate, and a flop never
    glue = {"design": {"num_cells_by_type": {DFR: 4, "$_XOR_": 2, "$_MUX_": 4}, "area": 115.1104}}
    assert mapping.stat_cells(glue, Path("x.lib"), glue=True) == ({DFR: 4}, 115.1104, {"$_MUX_": 4, "$_XOR_": 2})
    with pytest.raises(mapping.MappingError, match=r"unmapped cell \$_MUX_ x4, unmapped cell \$_XOR_ x2$"):
        mapping.stat_cells(glue, Path("x.lib"))
    with pytest.raises(mapping.MappingError, match=r"unmapped flop \$_DFF_P_ x1$"):
        mapping.stat_cells(left, Path("x.lib"), glue=True)
    for garbled in ({"modules": {}}, {"design": {"num_cells_by_type": {DFX: 4}}}, {"design": {"area": 1.0}},
                    {"design": {"num_cells_by_type": {}, "area": 0.0}}, []):
        with pytest.raises(mapping.MappingError):
            mapping.stat_cells(garbled, Path("x.lib"))
    (tmp_path / "stat.json").write_text('{"design": {"num_cells_by_type": {')
    for path in (tmp_path / "stat.json", tmp_path / "nokit.json"):
        with pytest.raises(mapping.MappingError, match="missing or not JSON"):
            mapping.read_json(path, Path("x.lib"))
