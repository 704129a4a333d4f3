"""The planted faults: each patch says what it is, applies to a copy, and changes only what it names."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lucidflop.liberty.parse import find_cell_text, floats, read_text

ROOT = Path(__file__).resolve().parents[2]
FAULTS = ROOT / "tests/faults"
FIGURES = ROOT / "lib/extracted/lucidflop_extracted_tt_025C_1v80.json"
DFR = "sky130_fd_sc_hd__dfrtp_4"


def _patch_tool() -> str:
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("missing tool: patch (the faults are patches; .ci/run installs it)")
    return tool


def test_every_patch_opens_by_saying_it_is_a_deliberate_test_bug():
    patches = sorted(FAULTS.glob("*.patch"))
    assert patches
    for p in patches:
        assert p.read_text().splitlines()[0].startswith("Deliberate test bug"), p.name


def _write(root: Path, out: Path) -> Path:
    subprocess.run([sys.executable, "-m", "lucidflop.cli", "lib", "--from-figures", str(FIGURES), "--out", str(out)],
                   cwd=root, check=True, capture_output=True, text=True)
    return out / "lucidflop_extracted_tt_025C_1v80.lib"


def _arcs(lib: Path, cell: str) -> dict:
    g = find_cell_text(read_text(lib), cell, str(lib))
    out = {}
    for pin in g.subgroups("pin"):
        for t in pin.subgroups("timing"):
            for tab in t.groups:
                if tab.kind.startswith(("cell_", "rise_", "fall_")):
                    key = (pin.args[0], t.simple("related_pin"), t.simple("timing_type"), tab.kind)
                    out[key] = [floats(v, tab.where(), "values") for v in tab.complex("values")]
    return out


def test_the_clk_q_swap_swaps_exactly_dfrtp_4_clk_q(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copytree(ROOT / "lucidflop", copy / "lucidflop")
    done = subprocess.run([_patch_tool(), "-p1", "-i", str(FAULTS / "dfrtp4_clkq_swap.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    clean = _write(ROOT, tmp_path / "clean")
    planted = _write(copy, tmp_path / "planted")
    for cell in ("sky130_fd_sc_hd__dfxtp_1", DFR):
        a, b = _arcs(clean, cell), _arcs(planted, cell)
        assert set(a) == set(b)
        moved = sorted(k for k in a if a[k] != b[k])
        if cell != DFR:
            assert moved == []
            continue
        rise, fall = ("Q", "CLK", "rising_edge", "cell_rise"), ("Q", "CLK", "rising_edge", "cell_fall")
        assert moved == sorted([rise, fall])
        assert b[rise] == a[fall] and b[fall] == a[rise]
