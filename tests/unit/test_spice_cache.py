"""The result cache without ngspice: keys, entries, atomic writes, and cached_step on a stand-in session.

cached_step on a real ngspice session is in test_spice_session.py.
"""

import json
from pathlib import Path

import numpy as np
import pytest

from lucidflop.spice.cache import (
    MAX_LIST_NUMBERS,
    Cache,
    CacheError,
    cached_step,
    canonical_step,
    sources_digest,
)
from lucidflop.spice.session import NgspiceError

PARTS = {
    "text": "* one dfxtp_1\nalter @vd[pwl] = [ 0 0 0.5n 0 0.5167n 1.8 ]\ntran 2p 1.5n",
    "ngspice": "ngspice-45",
    "kit": "a" * 64,
    "measure": "c" * 64,
    "readout": "final_v",
}
KEY_PARTS = {k: v for k, v in PARTS.items() if k not in ("text", "readout")}
COMMANDS = ["alter @vd[pwl] = [ 0 0 0.5n 0 0.5167n 1.8 ]", "tran 2p 1.5n"]
VECTORS = ["v(q)"]


def entries(root: Path) -> list[Path]:
    return sorted(p for p in root.rglob("*") if p.is_file())


# -- key ---------------------------------------------------------------------------------------------
@pytest.mark.parametrize(
    "part, changed",
    [
        ("measure", "d" * 64),  # changed readout code or thresholds
        ("ngspice", "ngspice-44"),
        ("kit", "e" * 64),
        ("text", PARTS["text"].replace("0.5167n", "0.5168n")),  # one character of a command
    ],
)
def test_each_part_changes_the_key(part, changed):
    assert Cache.key(**{**PARTS, part: changed}) != Cache.key(**PARTS)


def test_key_does_not_depend_on_argument_order():
    assert Cache.key(**PARTS) == Cache.key(**dict(reversed(list(PARTS.items()))))


def test_key_does_not_mix_parts():
    # The same characters moved from one part to the next give another key.
    a = Cache.key(**{**PARTS, "kit": "ab", "measure": "c"})
    b = Cache.key(**{**PARTS, "kit": "a", "measure": "bc"})
    assert a != b


@pytest.mark.parametrize("missing", ["text", "ngspice", "kit", "measure"])
def test_key_without_a_part_fails(missing):
    with pytest.raises(CacheError, match=missing):
        Cache.key(**{k: v for k, v in PARTS.items() if k != missing})


def test_key_with_an_unknown_part_fails():
    with pytest.raises(CacheError, match="netlists"):
        Cache.key(**PARTS, netlists="n" * 64)


def test_key_with_an_empty_part_fails():
    with pytest.raises(CacheError, match="kit"):
        Cache.key(**{**PARTS, "kit": ""})


def test_canonical_step_holds_commands_and_vectors():
    base = canonical_step("* deck", COMMANDS, VECTORS)
    assert canonical_step("* deck", [COMMANDS[0].replace("1.8", "1.7"), COMMANDS[1]], VECTORS) != base
    assert canonical_step("* deck", COMMANDS, ["v(q)", "v(x1.a_891_413#)"]) != base
    assert canonical_step("* deck\n" + COMMANDS[0], COMMANDS[1:], VECTORS) != base


# -- sources_digest ------------------------------------------------------------------------------------
def test_sources_digest(tmp_path):
    a, b = tmp_path / "crossings.py", tmp_path / "setup.py"
    a.write_text("ab")
    b.write_text("c")
    d = sources_digest([a, b])
    assert sources_digest([b, a]) == d  # sorted by path, not by the order given
    a.write_text("a")
    b.write_text("bc")  # same bytes in sequence, moved across the file boundary
    moved = sources_digest([a, b])
    assert moved != d
    b.write_text("bd")  # one character of one file
    assert sources_digest([a, b]) not in (d, moved)


def test_sources_digest_missing_file_fails(tmp_path):
    with pytest.raises(CacheError, match="nofile.py"):
        sources_digest([tmp_path / "nofile.py"])
    with pytest.raises(CacheError):
        sources_digest([])


# -- entries -------------------------------------------------------------------------------------------
def test_put_then_get(tmp_path):
    cache = Cache(tmp_path)
    key = Cache.key(**PARTS)
    value = {"clk_q_ps": 211.7, "captured": True, "state": "captured", "probes": 12, "t50_s": [1.0e-9, 1.2e-9]}
    assert cache.get(key) is None
    cache.put(key, value)
    assert cache.get(key) == value
    assert [p.name for p in entries(tmp_path)] == [f"{key}.json"]  # no temporary file left


def test_root_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("LUCIDFLOP_CACHE", str(tmp_path / "c"))
    assert Cache().root == tmp_path / "c"
    monkeypatch.delenv("LUCIDFLOP_CACHE")
    assert Cache().root == Path("build/cache")


@pytest.mark.parametrize(
    "text",
    [
        "{",  # cut short
        "",
        '["key", "value"]',
        '{"key": "%s", "value": {"clk_q_ps": 211.7}, "extra": 1}',
        '{"key": "%s", "value": {"clk_q_ps": {"rise": 1.0}}}',
        '{"key": "%s", "value": {"clk_q_ps": NaN}}',
        '{"key": "%s", "value": []}',
        '{"key": "0000", "value": {"clk_q_ps": 211.7}}',  # another key's entry under this name
    ],
)
def test_garbled_entry_fails_naming_the_file(tmp_path, text):
    cache = Cache(tmp_path)
    key = Cache.key(**PARTS)
    path = cache.path(key)
    path.parent.mkdir(parents=True)
    path.write_text(text.replace("%s", key))
    with pytest.raises(CacheError, match="garbled") as err:
        cache.get(key)
    assert str(path) in str(err.value)


def test_list_limit(tmp_path):
    cache = Cache(tmp_path)
    key = Cache.key(**PARTS)
    cache.put(key, {"delay_ps": [1.0] * MAX_LIST_NUMBERS})
    assert len(cache.get(key)["delay_ps"]) == MAX_LIST_NUMBERS
    for value in (
        {"v_q": [1.0] * (MAX_LIST_NUMBERS + 1)},
        {"v_q": [[1.0] * 500, [1.0] * (MAX_LIST_NUMBERS - 500 + 1)]},
    ):
        with pytest.raises(CacheError, match="waveforms are not cached"):
            cache.put(key, value)
    assert cache.get(key) == {"delay_ps": [1.0] * MAX_LIST_NUMBERS}  # the stored entry is untouched


@pytest.mark.parametrize(
    "value",
    [
        {"v_q": np.linspace(0.0, 1.8, 10)},
        {"clk_q_ps": float("nan")},
        {"clk_q_ps": float("inf")},
        {"clk_q_ps": None},
        {"clk_q": {"rise_ps": 1.0}},
        {"probes": np.int64(3)},
        {},
        [211.7],
    ],
)
def test_put_refuses_what_is_not_measured_numbers(tmp_path, value):
    cache = Cache(tmp_path)
    with pytest.raises(CacheError):
        cache.put(Cache.key(**PARTS), value)
    assert entries(tmp_path) == []  # nothing written, not even a temporary file


def test_put_failing_mid_write_leaves_no_file(tmp_path, monkeypatch):
    cache = Cache(tmp_path)
    key = Cache.key(**PARTS)

    def refuse(src, dst):
        raise OSError("rename refused")

    monkeypatch.setattr("lucidflop.spice.cache.os.replace", refuse)
    with pytest.raises(CacheError, match="cannot write cache entry .*: rename refused"):
        cache.put(key, {"clk_q_ps": 211.7})
    assert entries(tmp_path) == []


def test_bad_key_fails(tmp_path):
    with pytest.raises(CacheError):
        Cache(tmp_path).get("../../etc/x")


# -- cached_step on a stand-in session -----------------------------------------------------------------
class StandIn:
    """Session's interface for cached_step: deck_text, started, step()."""

    def __init__(self, fail: Exception | None = None):
        self.deck_text = "* one dfxtp_1\n.end\n"
        self.started = False
        self.calls = 0
        self.fail = fail

    def step(self, commands, vectors):
        self.started = True
        self.calls += 1
        if self.fail is not None:
            raise self.fail
        t = np.linspace(0.0, 1.5e-9, 4)
        return {"time": t, **{v: np.full_like(t, 1.8) for v in vectors}}


def final_v(waves):
    return {"v_q_final": float(waves["v(q)"][-1])}


def test_miss_then_hit(tmp_path):
    cache = Cache(tmp_path)
    first = StandIn()
    assert cached_step(first, cache, KEY_PARTS, COMMANDS, VECTORS, final_v, readout="final_v") == {"v_q_final": 1.8}
    assert first.calls == 1
    second = StandIn()
    assert cached_step(second, cache, KEY_PARTS, COMMANDS, VECTORS, final_v, readout="final_v") == {"v_q_final": 1.8}
    assert not second.started
    changed = [COMMANDS[0], "tran 2p 1.6n"]
    cached_step(second, cache, KEY_PARTS, changed, VECTORS, final_v, readout="final_v")
    assert second.calls == 1  # one character of a command: a miss


def test_one_step_read_two_ways_keeps_two_entries(tmp_path):
    """A hold probe and a setup probe can send the very same step (setup delta = -hold eta); each
    readout keeps its own entry, or the hold search would read the setup probe's numbers."""
    cache = Cache(tmp_path)
    first = StandIn()
    assert cached_step(first, cache, KEY_PARTS, COMMANDS, VECTORS, final_v, readout="setup") == {"v_q_final": 1.8}
    assert cached_step(first, cache, KEY_PARTS, COMMANDS, VECTORS, lambda w: {"other": 1.0},
                       readout="hold") == {"other": 1.0}
    assert first.calls == 2
    with pytest.raises(CacheError):
        cached_step(first, cache, {**KEY_PARTS, "readout": "x"}, COMMANDS, VECTORS, final_v, readout="y")


def test_measure_that_raises_stores_nothing(tmp_path):
    cache = Cache(tmp_path)

    def no_crossing(waves):
        raise ValueError("Q has no 50% crossing")

    with pytest.raises(ValueError, match="no 50% crossing"):
        cached_step(StandIn(), cache, KEY_PARTS, COMMANDS, VECTORS, no_crossing, readout="no_crossing")
    assert entries(tmp_path) == []


def test_ngspice_error_stores_nothing(tmp_path):
    cache = Cache(tmp_path)
    session = StandIn(fail=NgspiceError("'tran 2p 1.5n' failed: tran simulation(s) aborted", Path("deck.sp")))
    with pytest.raises(NgspiceError, match="deck.sp"):
        cached_step(session, cache, KEY_PARTS, COMMANDS, VECTORS, final_v, readout="final_v")
    assert entries(tmp_path) == []


def test_measure_returning_a_waveform_stores_nothing(tmp_path):
    cache = Cache(tmp_path)
    with pytest.raises(CacheError):
        cached_step(StandIn(), cache, KEY_PARTS, COMMANDS, VECTORS, lambda w: {"v_q": w["v(q)"]}, readout="lambda")
    assert entries(tmp_path) == []


def test_key_parts_must_be_complete(tmp_path):
    for parts in ({k: v for k, v in KEY_PARTS.items() if k != "measure"}, {**KEY_PARTS, "text": "x"}):
        with pytest.raises(CacheError):
            cached_step(StandIn(), Cache(tmp_path), parts, COMMANDS, VECTORS, final_v, readout="final_v")


def test_entry_is_json_of_numbers(tmp_path):
    cache = Cache(tmp_path)
    cached_step(StandIn(), cache, KEY_PARTS, COMMANDS, VECTORS, final_v, readout="final_v")
    (path,) = entries(tmp_path)
    assert json.loads(path.read_text())["value"] == {"v_q_final": 1.8}
