"""The figures reader holds each constraint record to its own states."""

import copy
import json
from pathlib import Path

import pytest

from lucidflop import figures
from lucidflop.figures import FiguresError

ROOT = Path(__file__).resolve().parents[2]
COMMITTED = [ROOT / "lib" / n / f"lucidflop_{n}_tt_025C_1v80.json" for n in ("plain", "extracted")]
NAMED = r"constraint record 1 \(sky130_fd_sc_hd__dfxtp_1 D setup_rising rise_constraint at \(0.5, 0.5\) ns\)"

# extracted dfxtp_1 setup rise at the centre: Q=1 (Q still) sets the value, Q=0 searched below it
GOOD = {"record": "constraint", "cell": "sky130_fd_sc_hd__dfxtp_1", "pin": "D", "related_pin": "CLK",
        "timing_type": "setup_rising", "table": "rise_constraint", "related_ns": 0.5, "constrained_ns": 0.5,
        "value_ps": 73.24, "state": "Q=1", "all_states_searched": True,
        "states": [{"state": "Q=0", "value_ps": 34.46}, {"state": "Q=1", "value_ps": 73.24}]}


def fig_of(*records):
    return {"format": 2, "generator": "lucidflop 0.1.0", "inputs": {}, "library": "x", "run_id": "lib-0",
            "records": list(records)}


def broken(change):
    r = copy.deepcopy(GOOD)
    change(r)
    return r


def test_the_committed_figures_pass():
    for path in COMMITTED:
        assert figures.of(figures.read(path), "constraint")


def test_a_record_that_agrees_with_its_states_passes():
    passed_at_once = broken(lambda r: r["states"].__setitem__(0, {"state": "Q=0", "at_most_ps": 73.24}))
    figures.check(fig_of(GOOD, passed_at_once))


@pytest.mark.parametrize("change, message", [
    (lambda r: r["states"][0].__setitem__("value_ps", "x"), "state Q=0 has value_ps 'x', no finite number"),
    (lambda r: r.__setitem__("states", [{"state": "Q=0", "at_most_ps": 34.46}, {"state": "Q=1", "value_ps": -73.24}]),
     "value_ps 73.24 is not the largest searched state's -73.24"),
    (lambda r: r.__setitem__("state", "Q=0"), "state 'Q=0' is not the searched state that sets 73.24 ps"),
    (lambda r: r["states"][0].__setitem__("value_ps", True), "no finite number"),
    (lambda r: r["states"][0].__setitem__("value_ps", float("nan")), "no finite number"),
    (lambda r: r.__setitem__("value_ps", "73.24"), "value_ps '73.24' is no finite number"),
    (lambda r: r["states"].__setitem__(0, {"state": "Q=0", "at_most_ps": 80.0}), "passed at once at a value above"),
    (lambda r: r["states"][0].__setitem__("at_most_ps", 30.0), "exactly one of value_ps and at_most_ps"),
    (lambda r: r.__setitem__("states", []), "no list of states"),
])
def test_a_record_at_odds_with_its_states_fails_naming_it(change, message):
    with pytest.raises(FiguresError, match=NAMED) as err:
        figures.check(fig_of(broken(change)))
    assert message in str(err.value) and "\n" not in str(err.value)


def test_the_largest_state_given_first_or_last_is_found(tmp_path):
    for states in (GOOD["states"], GOOD["states"][::-1]):
        path = tmp_path / "figures.json"
        path.write_text(json.dumps(fig_of({**GOOD, "states": states})))
        assert figures.read(path)["records"][0]["state"] == "Q=1"
    with pytest.raises(FiguresError, match="is not the searched state"):
        figures.check(fig_of({**GOOD, "states": GOOD["states"][::-1], "state": "Q=0"}))
