"""`lucidflop lib --from-figures`: the committed Liberty again from the figures beside it, byte for byte
and with no simulation (design review T4)."""

import json
from pathlib import Path

import pytest

from lucidflop import build
from lucidflop.cli import main

ROOT = Path(__file__).resolve().parents[2]
LIBS = sorted((ROOT / "lib").glob("*/*.lib"))


def test_every_committed_library_has_its_figures():
    assert LIBS, "no Liberty under lib/"
    for lib in LIBS:
        assert lib.with_suffix(".json").is_file(), lib


@pytest.mark.parametrize("lib", LIBS, ids=[p.parent.name for p in LIBS])
def test_the_figures_write_the_committed_library_byte_for_byte(lib, tmp_path, monkeypatch):
    def no_simulation(*a, **k):
        raise AssertionError("a simulation was started")
    monkeypatch.setattr(build, "run_jobs", no_simulation)
    monkeypatch.setattr(build, "measure_library", no_simulation)
    assert main(["lib", "--from-figures", str(lib.with_suffix(".json")), "--out", str(tmp_path)]) == 0
    assert (tmp_path / lib.name).read_bytes() == lib.read_bytes()
    assert (tmp_path / lib.with_suffix(".json").name).read_bytes() == lib.with_suffix(".json").read_bytes()


def test_figures_missing_garbled_or_of_another_format_fail(tmp_path, capsys):
    assert main(["lib", "--from-figures", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    assert main(["lib", "--from-figures", str(bad), "--out", str(tmp_path)]) == 1
    fig = json.loads(LIBS[0].with_suffix(".json").read_text())
    for change in ({"format": 0}, {"cells": [{"cell": "sky130_fd_sc_hd__dfxtp_1"}]}):
        bad.write_text(json.dumps({**fig, **change}))
        assert main(["lib", "--from-figures", str(bad), "--out", str(tmp_path / "out")]) == 1
    assert not list((tmp_path / "out").glob("*.lib")) if (tmp_path / "out").exists() else True
    assert "figures" in capsys.readouterr().err
