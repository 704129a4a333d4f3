"""doc/design_review.rst parses, holds a row per finding, and its built rows name tests that exist."""

import re
import subprocess
import sys
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "doc/design_review.rst"
FINDINGS = ([f"R{n}" for n in range(1, 12)] + [f"S{n}" for n in range(1, 7)] + [f"T{n}" for n in range(1, 11)]
            + [f"U{n}" for n in range(1, 23)])
COLUMNS = ["Finding", "Failing case", "Severity", "Fix, or reason for none", "Test or run", "Status"]
NODE_ID = re.compile(r"tests/[\w/]+\.py(?:::[\w\[\].-]+)?")


class TableError(Exception):
    pass


def rows_of(text: str) -> list[dict[str, str]]:
    """The list-table's rows as column -> text; a docutils warning or a missing table raises."""
    try:
        tree = docutils.core.publish_doctree(
            text, settings_overrides={"halt_level": 2, "report_level": 5, "input_encoding": "unicode"})
    except docutils.utils.SystemMessage as exc:
        raise TableError(f"does not parse: {exc}") from exc
    tables = list(tree.findall(docutils.nodes.table))
    if len(tables) != 1:
        raise TableError(f"{len(tables)} tables, not one")
    head = list(tables[0].findall(docutils.nodes.thead))
    body = list(tables[0].findall(docutils.nodes.tbody))
    if not head or not body:
        raise TableError("the table has no header row or no body")
    header = [entry.astext() for entry in head[0].findall(docutils.nodes.entry)]
    if header != COLUMNS:
        raise TableError(f"columns {header}, not {COLUMNS}")
    rows = []
    for row in body[0].findall(docutils.nodes.row):
        cells = [e.astext().replace("\n", " ") for e in row.findall(docutils.nodes.entry)]
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def problems(text: str) -> tuple[list[str], list[str]]:
    """What is wrong with the table without running pytest, and the node ids of its built rows."""
    rows = rows_of(text)
    found = [r["Finding"] for r in rows]
    wrong = [f"no row for {f}" for f in FINDINGS if f not in found]
    wrong += [f"{f} has {found.count(f)} rows" for f in sorted(set(found)) if found.count(f) > 1]
    ids = []
    for r in rows:
        status = r["Status"]
        if not (status.startswith("built") or status.startswith("not built yet")):
            wrong.append(f"{r['Finding']}: status {status!r} is neither 'built' nor 'not built yet'")
        if status.startswith("not built yet") and "(" not in status:
            wrong.append(f"{r['Finding']}: a part not built yet names the issue or build step that brings it")
        if any(not r[c].strip() for c in COLUMNS):
            wrong.append(f"{r['Finding']}: an empty column")
        if status.startswith("built"):
            named = NODE_ID.findall(r["Test or run"])
            if not named and not re.search(r"\brun\b|\bruns\b|\bCI\b", r["Test or run"]):
                wrong.append(f"{r['Finding']}: a built row names no test or run")
            ids += named
    return wrong, ids


def uncollectable(ids: list[str]) -> list[str]:
    """Node ids that pytest does not collect (one collection run over the files they name)."""
    files = sorted({node.split("::")[0] for node in ids})
    present = [f for f in files if (ROOT / f).is_file()]
    collected: set[str] = set()
    if present:
        r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", *present],
                           cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            raise TableError(f"pytest could not collect {present}: {r.stdout[-500:]}{r.stderr[-500:]}")
        for line in r.stdout.splitlines():
            if "::" in line:
                node = line.split("[")[0]
                collected |= {node, node.split("::")[0]}
    return sorted(node for node in set(ids) if node not in collected)


# ------------------------------------------------------------------------------- committed table

def test_the_committed_table_is_complete_and_its_tests_exist():
    wrong, ids = problems(TABLE.read_text())
    assert wrong == []
    assert ids and uncollectable(ids) == []


# ------------------------------------------------------------------------------- the check itself

def _table(rows: list[list[str]]) -> str:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [COLUMNS] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _all_rows(status="not built yet (build step 9)", test="none yet"):
    return [[f, "case", "low: little", "none", test, status] for f in FINDINGS]


def test_a_complete_table_passes():
    assert problems(_table(_all_rows())) == ([], [])


def test_a_missing_or_doubled_finding_fails():
    rows = _all_rows()
    assert problems(_table(rows[:4] + rows[5:]))[0] == ["no row for R5"]
    assert "R5 has 2 rows" in problems(_table(rows + [rows[4]]))[0]


def test_garbled_or_missing_table_fails():
    with pytest.raises(TableError, match="does not parse"):
        rows_of(_table(_all_rows()).replace("   * - R3", "   * R3", 1))
    with pytest.raises(TableError, match="0 tables"):
        rows_of("Design review\n=============\n\nNo table.\n")
    with pytest.raises(TableError, match="columns"):
        rows_of(_table(_all_rows()).replace("     - Severity", "     - Weight", 1))


def test_status_must_say_built_or_what_brings_it():
    rows = _all_rows()
    rows[0][5] = "done"
    rows[1][5] = "not built yet"
    wrong = problems(_table(rows))[0]
    assert any(w.startswith("R1: status") for w in wrong) and any(w.startswith("R2: a part") for w in wrong)


def test_a_built_row_without_a_test_or_run_fails():
    rows = _all_rows()
    rows[2][5] = "built"
    assert problems(_table(rows))[0] == ["R3: a built row names no test or run"]


def test_a_built_row_naming_a_test_that_does_not_exist_fails():
    rows = _all_rows()
    rows[0][5] = "built"
    rows[0][4] = ("``tests/unit/test_design_review.py::test_a_complete_table_passes``, "
                  "``tests/unit/test_design_review.py::test_nokit_absent``, ``tests/unit/test_nokit.py``")
    wrong, ids = problems(_table(rows))
    assert wrong == [] and len(ids) == 3
    assert uncollectable(ids) == ["tests/unit/test_design_review.py::test_nokit_absent", "tests/unit/test_nokit.py"]
