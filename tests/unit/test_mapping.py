"""Yosys maps the register design onto each committed library; a library, log or stat file that is wrong
must fail."""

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
DFR, EDF = "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__edfxtp_1"
NO_FLOP = CASES / "no_flop.lib"
LATCH = CASES / "latch.lib"
DFX, DLX = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1"
LIBRARIES = [ROOT / "lib/extracted/lucidflop_extracted_tt_025C_1v80.lib",
             ROOT / "lib/plain/lucidflop_plain_tt_025C_1v80.lib"]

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


def _without(text: str, cell: str) -> str:
    """The library text less one cell group."""
    start = text.index(f'cell ("{cell}")')
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    return text[:start] + text[k + 1:]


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


def test_a_library_without_the_enable_flop_leaves_the_enabled_register(tmp_path):
    # the committed library less edfxtp_1: dfflibmap splits the enable into a flop and a $_MUX_, and the
    # library has no gate for the mux
    text = LIBRARIES[1].read_text()
    start = text.index(f'cell ("{EDF}")')
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    less = tmp_path / "less.lib"
    less.write_text(text[:start] + text[k + 1:])
    with pytest.raises(mapping.MappingError, match=r"unmapped cell \$_MUX_"):
        mapping.run(less, REGISTERS, "registers", tmp_path / "runs")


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


def test_abc_line_only_for_a_library_with_gates():
    flops_only = mapping.script(parse_file(LIBRARIES[1]), LIBRARIES[1], REGISTERS, "registers")
    with_gate = mapping.script(parse_file(NO_FLOP), NO_FLOP, REGISTERS, "registers")
    assert "abc" not in flops_only
    assert f'\nabc -liberty "{NO_FLOP}"\n' in with_gate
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
    assert mapping.stat_cells(good, Path("x.lib")) == ({DFX: 4}, 80.0768)
    left = {"design": {"num_cells_by_type": {DFX: 3, "$_DFF_P_": 1, "$_AND_": 2}, "area": 60.0576}}
    with pytest.raises(mapping.MappingError,
                       match=r"x.lib: .*unmapped cell \$_AND_ x2, unmapped flop \$_DFF_P_ x1"):
        mapping.stat_cells(left, Path("x.lib"))
    # a latch may stay only as a gap
    latch = {"design": {"num_cells_by_type": {DFX: 4, "$_DLATCH_P_": 1}, "area": 80.0768}}
    assert mapping.stat_cells(latch, Path("x.lib"), mapping.LATCH_TYPES) == ({DFX: 4}, 80.0768)
    with pytest.raises(mapping.MappingError, match=r"x.lib: .*: unmapped latch \$_DLATCH_P_ x1 \(latched\)$"):
        mapping.stat_cells(latch, Path("x.lib"), (), {"$_DLATCH_P_": ["latched"]})
    for garbled in ({"modules": {}}, {"design": {"num_cells_by_type": {DFX: 4}}}, {"design": {"area": 1.0}},
                    {"design": {"num_cells_by_type": {}, "area": 0.0}}, []):
        with pytest.raises(mapping.MappingError):
            mapping.stat_cells(garbled, Path("x.lib"))
    (tmp_path / "stat.json").write_text('{"design": {"num_cells_by_type": {')
    for path in (tmp_path / "stat.json", tmp_path / "nokit.json"):
        with pytest.raises(mapping.MappingError, match="missing or not JSON"):
            mapping.read_json(path, Path("x.lib"))
