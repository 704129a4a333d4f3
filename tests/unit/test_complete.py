"""Every arc and input pin capacitance of a built catalogue cell is written in each library under lib/ or
listed in signoff/pending."""

import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

from lucidflop import cells
from lucidflop.checks import complete

ROOT = Path(__file__).resolve().parents[2]
LIBS, PENDING = ROOT / "lib", ROOT / "signoff/pending"
DFX, EDF = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1"
ROW = "lucidflop:left_out:sky130_fd_sc_hd__edfxtp_1/extracted/DE/hold_rising"


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "lucidflop.cli", "check", "complete", *args], capture_output=True,
                          text=True, cwd=ROOT)


def _pending(tmp_path: Path, drop: str | None = None, add: str = "") -> Path:
    """A copy of signoff/pending less the row of key `drop`, with the rows of `add`."""
    path = tmp_path / "pending"
    path.write_text("".join(line + "\n" for line in PENDING.read_text().splitlines()
                            if drop is None or not line.startswith(drop + " ")) + add)
    return path


def test_the_committed_libraries_and_pending_list_pass():
    r = _cli()
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.splitlines()[-1] == ("PASS: every arc and input pin capacitance of the built cells is written "
                                         "or listed in signoff/pending")
    verdicts = complete.run(LIBS, PENDING)
    assert [v.netlist for v in verdicts] == ["plain", "extracted"]
    assert all(v.gaps == [] and v.written > 0 and v.capacitances > 0 for v in verdicts)


def _new_gaps(verdicts) -> list[str]:
    """The gaps of the verdicts that the committed libraries and pending list do not have."""
    before = {(v.netlist, str(gap)) for v in complete.run(LIBS, PENDING) for gap in v.gaps}
    return [f"{v.netlist} {gap}" for v in verdicts for gap in v.gaps if (v.netlist, str(gap)) not in before]


def test_a_left_out_arc_without_its_row_fails_naming_cell_netlist_and_arc(tmp_path):
    # the edfxtp_1 power row stays: it names a table of the cell, not the cell, so it lists no arc
    pending = _pending(tmp_path, drop=ROW)
    assert _new_gaps(complete.run(LIBS, pending)) == [f"extracted {EDF} CLK:DE hold_rising: no timing group"]
    r = _cli("--pending", str(pending))
    assert r.returncode == 1 and r.stdout.splitlines()[-1].startswith("FAIL: ")
    assert (f"  MISSING  extracted {EDF} CLK:DE hold_rising: no timing group, and no row of {pending} lists it"
            in r.stdout.splitlines())


def test_a_catalogue_arc_that_no_library_writes_fails():
    catalogue = cells.load()
    extra = replace(catalogue[DFX].arcs[0], timing_type="falling_edge")
    catalogue[DFX] = replace(catalogue[DFX], arcs=catalogue[DFX].arcs + (extra,))
    assert _new_gaps(complete.run(LIBS, PENDING, catalogue)) == [
        f"{netlist} {DFX} CLK->Q falling_edge: no timing group" for netlist in ("plain", "extracted")]


def test_a_pin_capacitance_that_is_not_written_fails(tmp_path):
    for netlist in ("plain", "extracted"):
        (tmp_path / netlist).mkdir()
        for lib in (LIBS / netlist).glob("*.lib"):
            shutil.copy(lib, tmp_path / netlist)
    (lib,) = (tmp_path / "plain").glob("*.lib")
    text = lib.read_text()
    pin = text.index('pin ("D")', text.index(f'cell ("{DFX}")'))
    head = text[pin:pin + 400]
    lib.write_text(text[:pin] + re.sub(r"\n\s*(rise_|fall_)?capacitance : [^;]*;", "", head) + text[pin + 400:])
    assert _new_gaps(complete.run(tmp_path, PENDING)) == [f"plain {DFX} pin D capacitance: not written"]


def test_a_row_naming_the_cell_lists_all_of_it(tmp_path):
    catalogue = cells.load()
    catalogue["nokit_dfxtp_1"] = replace(catalogue[DFX], name="nokit_dfxtp_1")
    listed = _pending(tmp_path, add="lucidflop:cell:nokit_dfxtp_1   not built yet\n")
    for v in complete.run(LIBS, listed, catalogue):
        assert [gap for gap in v.gaps if gap.cell == "nokit_dfxtp_1"] == []
        assert {row for gap, row in v.listed if gap.cell == "nokit_dfxtp_1"} == {"lucidflop:cell:nokit_dfxtp_1"}
    for v in complete.run(LIBS, PENDING, catalogue):
        assert {gap.why for gap in v.gaps if gap.cell == "nokit_dfxtp_1"} == {"no cell group", "not written"}


def test_a_missing_pending_list_is_one_line_and_exit_2(tmp_path):
    r = _cli("--pending", str(tmp_path / "nokit"))
    assert r.returncode == 2
    assert r.stderr.splitlines() == [f"lucidflop: --pending {tmp_path / 'nokit'}: No such file or directory"]
