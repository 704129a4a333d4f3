"""Run ids and records: the same inputs give the same id; writes are whole or absent."""

import json

import pytest

from lucidflop import records


def test_run_id_is_a_function_of_the_inputs():
    a = records.run_id("setup", {"cell": "x", "load_f": 5e-16})
    assert a == records.run_id("setup", {"load_f": 5e-16, "cell": "x"})
    assert a != records.run_id("setup", {"cell": "x", "load_f": 6e-16})
    assert a.startswith("setup-") and len(a) == len("setup-") + 12


def test_record_holds_units_in_names_and_leaves_no_temporary(tmp_path):
    p = records.write_record(tmp_path / "r" / "x.json", "setup", "setup-0", {"a": 1}, {"setup_ps": 35.8})
    data = json.loads(p.read_text())
    assert data["figures"] == {"setup_ps": 35.8} and data["run_id"] == "setup-0"
    assert sorted(x.name for x in p.parent.iterdir()) == ["x.json"]


def test_a_failed_write_leaves_nothing(tmp_path):
    class Boom:
        def __str__(self):
            raise RuntimeError("no")

    with pytest.raises(RuntimeError):
        records.write_record(tmp_path / "y.json", "setup", "s", {"a": Boom()}, {})
    assert list(tmp_path.iterdir()) == []
