"""`setup` and `hold` name the library and the pending row that leave a solved table out."""

from pathlib import Path

import pytest

from lucidflop import cells, left_out, pending
from lucidflop.cli import main
from lucidflop.errors import LucidflopError
from lucidflop.sweep import flop, states

EDF = "sky130_fd_sc_hd__edfxtp_1"
DFR = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
ROW = "lucidflop:left_out:sky130_fd_sc_hd__edfxtp_1/extracted/DE/setup_rising"


def test_a_left_out_table_gets_a_note_naming_the_library_and_the_row():
    c = cells.get(EDF)
    line = left_out.note(c, "extracted", CORNER, "DE", "CLK", "setup_rising")
    why = c.left_out("extracted", "DE", "CLK", "setup_rising")
    assert line == f"note: lucidflop_extracted_{CORNER} leaves this table out: signoff/pending row {ROW} ({why})"


def test_a_row_that_names_no_pin_is_found():
    line = left_out.note(cells.get(DFR), "plain", CORNER, "RESET_B", "CLK", "recovery_rising")
    assert "row lucidflop:left_out:sky130_fd_sc_hd__dfrtp_4/plain/recovery_rising (" in line


@pytest.mark.parametrize("netlist,pin,timing_type", [("plain", "DE", "hold_rising"),
                                                      ("extracted", "D", "hold_rising"),
                                                      ("extracted", "D", "setup_rising")])
def test_a_written_table_gets_no_note(netlist, pin, timing_type):
    assert left_out.note(cells.get(EDF), netlist, CORNER, pin, "CLK", timing_type) is None


def test_a_left_out_table_without_its_pending_row_fails_with_one_line(tmp_path):
    rows = tmp_path / "pending"
    rows.write_text("".join(line + "\n" for line in pending.PENDING.read_text().splitlines() if ROW not in line))
    with pytest.raises(left_out.LeftOutError) as e:
        left_out.note(cells.get(EDF), "extracted", CORNER, "DE", "CLK", "setup_rising", rows)
    assert f"has no row {ROW}" in str(e.value) and "\n" not in str(e.value)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        left_out.note(cells.get(EDF), "extracted", CORNER, "DE", "CLK", "setup_rising", tmp_path / "pending")


# ------------------------------------------------------------------------ the command, no ngspice

def _stand_in(monkeypatch):
    """solve_point and rule_a_search answer at once, after stepping the bar three times."""
    def solve_point(ctx, session, cache, pin, kind, edge, rs, cs, load, **kw):
        for _ in range(3):
            ctx.on_step()
        ref = flop.Reference(300e-12, 40e-12, 1e-9)
        out = [flop.ConstraintResult(st, st.criterion, (100 + k) * 1e-12, ref, 330e-12 if st.q_moves else None,
                                     14, 2) for k, st in enumerate(states.constraint_states(ctx.cell, pin, kind, edge))]
        return flop.PointResult(kind, pin, edge, out)

    monkeypatch.setattr(flop, "solve_point", solve_point)
    monkeypatch.setattr(flop, "rule_a_search", lambda *a: flop.RuleAResult(90e-12, 420e-12, 330e-12, 12, []))


@pytest.mark.parametrize("verb,netlist,noted", [("setup", "extracted", True), ("hold", "plain", False),
                                                ("hold", "extracted", True)])
def test_the_command_prints_its_values_then_the_note(verb, netlist, noted, tmp_path, monkeypatch, capsys):
    if not Path("build/extracted", f"{EDF}.spice").is_file() and netlist == "extracted":
        pytest.fail("build/extracted lacks edfxtp_1: run `make extract`")
    _stand_in(monkeypatch)
    record = tmp_path / "record.json"
    assert main([verb, EDF, "--arc", "CLK:DE", "--edge", "rise", "--netlist", netlist, "--record", str(record)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert any(line.startswith(f"{verb}_ps = ") for line in out) and record.is_file()
    assert out[-1].startswith("note: ") == noted
    if noted:
        row = f"lucidflop:left_out:{EDF}/{netlist}/DE/{verb}_rising"
        assert out[-1].startswith(f"note: lucidflop_{netlist}_{CORNER} leaves this table out: signoff/pending row {row} (")


def test_the_command_without_the_pending_row_fails_before_any_step(tmp_path, monkeypatch, capsys):
    rows = tmp_path / "pending"
    rows.write_text("".join(line + "\n" for line in pending.PENDING.read_text().splitlines() if ROW not in line))
    monkeypatch.setattr(pending, "PENDING", rows)

    def never(*a, **k):
        raise LucidflopError("a step ran")

    monkeypatch.setattr(flop, "solve_point", never)
    assert main(["setup", EDF, "--arc", "CLK:DE", "--edge", "rise", "--record", str(tmp_path / "r.json")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and f"has no row {ROW}" in err[0]
