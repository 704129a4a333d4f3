"""signoff/pending: rows are read strictly, and a row that names an accuracy gate fails."""

from pathlib import Path

import pytest

from lucidflop import cells, pending

ROOT = Path(__file__).parents[2]
CASES = ROOT / "tests" / "cases" / "pending"


def test_left_out_parts_and_unbuilt_rows_pass():
    rows = pending.check(CASES / "allowed")
    assert [r.key.split(":")[1] for r in rows] == ["liberty", "liberty", "cell"]


@pytest.mark.parametrize("case", ["gate_reference", "gate_project", "gate_arcs", "gate_liberty"])
def test_a_gate_row_fails(case):
    with pytest.raises(pending.PendingError, match="accuracy gates never stand"):
        pending.check(CASES / case)


@pytest.mark.parametrize("case,msg", [("no_reason", "with a reason"), ("twice", "listed twice"),
                                      ("missing", "missing")])
def test_garbled_or_missing_lists_fail(case, msg):
    with pytest.raises(pending.PendingError, match=msg):
        pending.read(CASES / case)


def test_the_committed_list_holds_no_gate_and_every_planned_cell_and_fault():
    rows = pending.check(ROOT / "signoff" / "pending")
    keys = {r.key for r in rows}
    for name, c in cells.load().items():
        if c.status != "built":
            assert f"lucidflop:cell:{name}" in keys, name
    planted = (ROOT / "signoff" / "extracted.toml").read_text()
    for fault in ("slave_pair_length", "tau_ns_for_ps", "dfrtp4_clkq_swap", "correlate_best_for_worst"):
        # a fault stands on the list until signoff's configuration plants its patch, never both
        patch = f'patch = "tests/faults/{fault}.patch"'
        assert (f"lucidflop:fault:{fault}" in keys) != (patch in planted), fault
        assert patch not in planted or (ROOT / "tests" / "faults" / f"{fault}.patch").is_file()
    for cfg in ("extracted", "plain"):
        for corner in ("ss_100C_1v60", "ff_n40C_1v95"):
            assert f"{cfg}:liberty:{corner}/present" in keys
