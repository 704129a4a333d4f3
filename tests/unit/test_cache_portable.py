"""The cache key is the canonical step (design review T4): file paths become content digests, so a copy
of the project in another folder hits every entry, and only the readout code keys the measured numbers."""

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from lucidflop import cells, kit
from lucidflop.measure import Thresholds
from lucidflop.spice import Cache, CacheError, Session, cached_step, canonical_step, step_key
from lucidflop.spice.cache import file_digest
from lucidflop.sweep import context
from lucidflop.sweep.context import Context

DFX = "sky130_fd_sc_hd__dfxtp_1"
STEPS = [
    ["alter @vd[pwl] = [ 0 0 1 0 ]", "alter @vclk[pwl] = [ 0 0 1n 0 1.01n 1.8 ]", "tran 2p 1.5n 0 2p"],
    ["alter @vd[pwl] = [ 0 0 1 0 ]", "alter @vclk[pwl] = [ 0 0 1n 0 1.02n 1.8 ]", "tran 2p 1.5n 0 2p"],
]
VECTORS = ["v(q)"]
PARTS = {"ngspice": "ngspice-45", "kit": "k" * 64, "measure": "m" * 64}


class Recorder:
    """Stands in for Session in cached_step: deck_text and a step() that counts its calls."""

    def __init__(self, deck_text: str):
        self.deck_text = deck_text
        self.calls = []

    def step(self, commands, vectors):
        self.calls.append(list(commands))
        t = np.linspace(0.0, 1.5e-9, 4)
        return {"time": t, **{v: np.full_like(t, 1.8) for v in vectors}}


def final_v(waves):
    return {"v_q_final": float(waves["v(q)"][-1])}


def project(root: Path, extra: str = "") -> Context:
    (root / "build/extracted").mkdir(parents=True)
    body = kit.plain_netlist().read_text().split(f".subckt {DFX} ")[1].split(".ends")[0]
    (root / "build/extracted" / f"{DFX}.spice").write_text(f".subckt {DFX} {body}{extra}.ends\n")
    return Context(cells.get(DFX), kit.corner("tt_025C_1v80"), "extracted", root)


def run_all(ctx: Context, cache: Cache) -> Recorder:
    session = Recorder(ctx.tran_deck())
    for commands in STEPS:
        assert ctx.run(session, cache, commands, VECTORS, final_v, readout="final_v", tested="d") == {"v_q_final": 1.8}
    return session


# -- a copy of the project -----------------------------------------------------------------------------
def test_a_copy_of_the_project_hits_every_entry(tmp_path):
    cache = Cache(tmp_path / "cache")
    a, b = project(tmp_path / "a"), project(tmp_path / "b")
    assert str(tmp_path / "a") in a.tran_deck() and str(tmp_path / "b") in b.tran_deck()
    assert len(run_all(a, cache).calls) == len(STEPS)
    assert run_all(b, cache).calls == []
    assert len(list(cache.root.rglob("*.json"))) == len(STEPS)


def test_a_changed_netlist_misses(tmp_path):
    cache = Cache(tmp_path / "cache")
    run_all(project(tmp_path / "a"), cache)
    changed = project(tmp_path / "b", extra="Cw0 CLK VGND 1e-17\n")
    assert len(run_all(changed, cache).calls) == len(STEPS)


# -- the readout digest --------------------------------------------------------------------------------
@pytest.mark.parametrize(
    "source, old, new, misses",
    [
        ("measure/readout.py", "side = np.sign(va - lv)", "side = np.sign(va - lv - 1e-9)", True),
        ("measure/setup.py", "min_points=5", "min_points=6", False),  # a rule-A fit on stored numbers
    ],
)
def test_readout_digest_follows_the_readout_alone(tmp_path, source, old, new, misses):
    package = tmp_path / "lucidflop"
    shutil.copytree(context.PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    th = Thresholds(vdd=1.8)
    before = context.readout_digest(th, package)
    assert before == context.readout_digest(th)  # the copy keys as the original does
    path = package / source
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert (context.readout_digest(th, package) != before) is misses


# -- canonical step ------------------------------------------------------------------------------------
def test_quoted_and_bare_paths_canonicalise(tmp_path):
    lib, netlist = tmp_path / "models.lib", tmp_path / "cell.spice"
    lib.write_text("* models\n")
    netlist.write_text(".subckt cell a\n.ends\n")
    quoted = f'* title\n.lib "{lib}" tt\n.include "{netlist}"\n.end\n'
    bare = f"* title\n.lib {lib} tt\n.include {netlist}\n.end\n"
    short = f"* title\n.LIB {lib} tt\n.inc '{netlist}'\n.end\n"
    text = canonical_step(quoted, [f'source "{netlist}"'], VECTORS)
    assert canonical_step(bare, [f"source {netlist}"], VECTORS) == text
    assert f"sha256:{file_digest(lib)} tt" in text and f"source sha256:{file_digest(netlist)}" in text
    assert str(tmp_path) not in text
    assert str(tmp_path) not in canonical_step(short, [], VECTORS)
    assert ".lib tt" in canonical_step("* title\n.lib tt\n.endl tt\n", [], VECTORS)  # a section opens


def test_the_run_folder_never_reaches_the_key(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a\n.ends\n")
    deck = f'* title\n.include "{netlist}"\n.end\n'
    one, two = Session(deck, tmp_path / "run1"), Session(deck, tmp_path / "run2", name="other")
    keys = {step_key(s.deck_text, STEPS[0], VECTORS, PARTS, "final_v") for s in (one, two)}
    assert len(keys) == 1
    assert not one.started and not two.started


@pytest.mark.parametrize(
    "deck, commands, named",
    [
        ('* t\n.include "{root}/nofile.spice"\n.end\n', [], "nofile.spice"),
        ("* t\n.lib {root}/nofile.lib tt\n.end\n", [], "nofile.lib"),
        ("* t\n.lib {root}/nofile.lib\n.end\n", [], "nofile.lib"),
        ('* t\n.include "cell.spice"\n.end\n', [], "cell.spice"),  # relative: read from the run folder
        ('* t\n.include "{root}/cell.spice\n.end\n', [], "unclosed"),
        ("* t\n.include {root}\n.end\n", [], "is not a file"),
        ("* t\n.end\n", ["source {root}/nofile.cir"], "nofile.cir"),
    ],
)
def test_a_path_that_names_no_file_fails(tmp_path, deck, commands, named):
    (tmp_path / "cell.spice").write_text(".subckt cell a\n.ends\n")
    session = Recorder(deck.replace("{root}", str(tmp_path)))
    commands = [c.replace("{root}", str(tmp_path)) for c in commands]
    cache = Cache(tmp_path / "cache")
    with pytest.raises(CacheError, match=named):
        cached_step(session, cache, PARTS, commands, VECTORS, final_v, readout="final_v")
    assert session.calls == [] and not cache.root.exists()


def test_file_digest_is_remembered_by_size_and_mtime(tmp_path):
    path = tmp_path / "models.lib"
    path.write_text("* one\n")
    first = file_digest(path)
    stamp = path.stat().st_mtime_ns
    path.write_text("* two\n")  # same size
    os.utime(path, ns=(stamp, stamp))
    assert file_digest(path) == first  # hashed once, not again
    os.utime(path, ns=(stamp + 1, stamp + 1))
    assert file_digest(path) != first
