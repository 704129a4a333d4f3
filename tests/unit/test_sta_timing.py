"""OpenSTA times pipe3 on one library read alone: a warning fails, and so does a catalogue arc of a cell in
the design that the library lacks."""

import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from lucidflop import cells, kit
from lucidflop.sta import arcs, timing

ROOT = Path(__file__).resolve().parents[2]
DESIGN, SDC = ROOT / timing.DESIGN, ROOT / timing.SDC
FA, DFX = "sky130_fd_sc_hd__fa_2", "sky130_fd_sc_hd__dfxtp_1"
PIPE3_CELLS = [f"sky130_fd_sc_hd__{name}" for name in ("a221oi_1", "dfxtp_1", "fa_2", "mux2i_1", "xor2_1")]


def stand_in() -> Path:
    # The kit's library stands in for ours until the path cells are in lib/; no number of it is kept here.
    return kit.shipped_liberty()


def _group_end(text: str, start: int) -> int:
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return k + 1
        k += 1


def without_timing(text: str, cell: str, pin: str, related: str, timing_type: str, sense: str | None = None) -> str:
    """The library text less the timing groups of one arc of one cell (of one timing_sense if given)."""
    cell_start = text.index(f'cell ("{cell}")')
    pin_start = text.index(f'pin ("{pin}")', cell_start)
    pin_end = _group_end(text, pin_start)
    kept, at, removed = [], pin_start, 0
    for m in re.finditer(r"\btiming \(\) \{", text[pin_start:pin_end]):
        start = pin_start + m.start()
        if start < at:
            continue
        end = _group_end(text, start)
        group = text[start:end]
        kind = re.search(r'timing_type : "?(\w+)', group)
        if (re.search(rf'related_pin : "{related}"', group)
                and (kind.group(1) if kind else "combinational") == timing_type
                and (sense is None or f'timing_sense : "{sense}"' in group)):
            kept.append(text[at:start])
            at = end
            removed += 1
    assert removed, f"no timing group {related}->{pin} {timing_type} in {cell}"
    return text[:pin_start] + "".join(kept) + text[at:]


def _cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "lucidflop.cli", "check", "sta", *args], capture_output=True,
                          text=True, cwd=cwd)


def test_pipe3_passes_on_a_library_with_every_arc(tmp_path):
    result = timing.run(stand_in(), DESIGN, SDC, "pipe3", tmp_path)
    assert result.passed, (result.problems, result.missing)
    assert result.cells == PIPE3_CELLS and result.outside == []
    assert result.setup.kind == "max" and result.setup.slack > 0
    assert result.setup.text.startswith("Startpoint: ") and result.setup.text.endswith("slack (MET)")
    assert result.hold_slack == pytest.approx(result.hold.slack) and result.hold_slack > 0


def test_every_path_cell_lies_on_a_register_to_register_path(tmp_path):
    pins = ["u_fa2/SUM", "u_fa2/COUT", "u_mux2i/Y", "u_a221oi/Y", "u_xor2/X"]
    script = tmp_path / "through.tcl"
    script.write_text("\n".join([
        f'read_liberty "{stand_in()}"', f'read_verilog "{DESIGN}"', "link_design pipe3", f'read_sdc "{SDC}"',
        *(f"report_checks -from [all_registers -clock_pins] -to [all_registers -data_pins] "
          f"-through [get_pins {pin}] -format end" for pin in pins)]) + "\n")
    done = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, cwd=tmp_path, env=kit.tool_env(tmp_path / "home"))
    assert done.returncode == 0 and "Warning" not in done.stdout + done.stderr, done.stdout + done.stderr
    # one register endpoint a path
    ends = re.findall(r"^(r\w+)/D ", done.stdout, re.M)
    assert len(ends) == len(pins), done.stdout


@pytest.mark.parametrize("cell,pin,related,timing_type,sense,named", [
    (FA, "SUM", "CIN", "combinational", None, f"{FA} CIN->SUM combinational: no timing group"),
    (FA, "SUM", "CIN", "combinational", "negative_unate",
     f"{FA} CIN->SUM combinational: only the positive_unate group of a non_unate arc"),
    (DFX, "D", "CLK", "setup_rising", None, f"{DFX} CLK:D setup_rising: no timing group"),
])
def test_an_arc_removed_from_a_pipe3_cell_fails_naming_it(tmp_path, cell, pin, related, timing_type, sense, named):
    less = tmp_path / "less.lib"
    less.write_text(without_timing(stand_in().read_text(), cell, pin, related, timing_type, sense))
    r = _cli("--lib", str(less), "--design", str(DESIGN), "--sdc", str(SDC), cwd=tmp_path)
    assert r.returncode == 1 and f"  {named}\n" in r.stdout
    # OpenSTA itself says nothing of the missing arc
    assert r.stdout.splitlines()[-1] == "FAIL: 0 OpenSTA warning or error line(s), 1 missing arc(s)"


def test_a_warning_of_opensta_fails_and_is_listed(tmp_path):
    sdc = tmp_path / "pipe3.sdc"
    sdc.write_text(SDC.read_text() + "set_load 0.01 [get_ports nokit_port]\n")
    r = _cli("--lib", str(stand_in()), "--design", str(DESIGN), "--sdc", str(sdc), cwd=tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    listed = r.stdout.split("OpenSTA warning and error lines (1):\n")[1].splitlines()[0]
    assert listed.startswith("  Warning") and "nokit_port" in listed
    assert r.stdout.splitlines()[-1] == "FAIL: 1 OpenSTA warning or error line(s), 0 missing arc(s)"


def test_the_kit_stand_in_passes_on_the_command_line():
    r = _cli("--lib", str(stand_in()))
    assert r.returncode == 0, r.stdout + r.stderr
    lines = r.stdout.splitlines()
    assert lines[1] == "worst setup path (report_checks -path_delay min_max, its max path):"
    assert lines[2].startswith("Startpoint: r") and "Path Type: max" in lines
    assert re.fullmatch(r"worst hold slack \d+\.\d{3} \(\S+ to \S+\)", lines[-2])
    assert lines[-1] == "PASS: no OpenSTA warning, every catalogue arc of the design's 5 cells in the library"


@pytest.mark.parametrize("option", ["--lib", "--design", "--sdc"])
def test_a_missing_file_is_one_line_and_exit_2(tmp_path, option):
    files = {"--lib": str(stand_in()), "--design": str(DESIGN), "--sdc": str(SDC)}
    files[option] = str(tmp_path / "nokit")
    r = _cli(*(word for pair in files.items() for word in pair))
    assert r.returncode == 2 and r.stdout == ""
    assert r.stderr.splitlines() == [f"lucidflop: {option} {tmp_path / 'nokit'}: No such file or directory"]


def test_an_error_of_opensta_is_one_line_and_exit_1(tmp_path):
    r = _cli("--lib", str(stand_in()), "--design", str(DESIGN), "--sdc", str(SDC), "--top", "nokit_top",
             cwd=tmp_path)
    assert r.returncode == 1
    (line,) = r.stderr.splitlines()
    assert "OpenSTA exit 1: Error" in line and "nokit_top" in line and "(log build/runs/check-sta-" in line


# arcs against the catalogue, no OpenSTA

def test_a_non_unate_arc_is_one_group_or_both_unate_groups():
    cell = cells.get(FA)
    sum_cin = next(a for a in cell.arcs if a.name == "CIN->SUM")
    assert arcs.sense_gap(sum_cin, {"non_unate"}) is None
    assert arcs.sense_gap(sum_cin, {"positive_unate", "negative_unate"}) is None
    assert arcs.sense_gap(sum_cin, {"negative_unate"}) == "only the negative_unate group of a non_unate arc"
    cout_cin = next(a for a in cell.arcs if a.name == "CIN->COUT")
    assert arcs.sense_gap(cout_cin, {"negative_unate"}) == \
        "written negative_unate where the catalogue gives positive_unate"


def test_a_cell_the_library_lacks_misses_every_arc():
    cell = cells.get(DFX)
    assert [(a.name, why) for a, why in arcs.lacking(cell, None)] == [(a.name, "no cell group") for a in cell.arcs]


def test_a_left_out_arc_is_named_as_such(tmp_path):
    library = ROOT / "lib/extracted/lucidflop_extracted_tt_025C_1v80.lib"
    edf = "sky130_fd_sc_hd__edfxtp_1"
    missing, outside = timing.compare([edf, "nokit_cell"], library, cells.load())
    assert outside == ["nokit_cell"]
    assert missing == [f"{edf} CLK:DE setup_rising: no timing group (cells.toml leaves it out of the extracted and "
                       f"plain libraries)",
                       f"{edf} CLK:DE hold_rising: no timing group (cells.toml leaves it out of the extracted library)"]
    # an arc of the catalogue that no library writes
    catalogue = cells.load()
    extra = replace(catalogue[DFX].arcs[0], timing_type="falling_edge")
    catalogue[DFX] = replace(catalogue[DFX], arcs=catalogue[DFX].arcs + (extra,))
    assert timing.compare([DFX], library, catalogue)[0] == [f"{DFX} CLK->Q falling_edge: no timing group"]
