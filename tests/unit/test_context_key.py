"""The cache key of a sweep holds the cell netlist's content and the readout code with its thresholds
(design review S3): a new extraction or a fix in the readout misses the cache."""

import shutil
from pathlib import Path

from lucidflop import cells, kit
from lucidflop.measure import Thresholds
from lucidflop.spice import step_key
from lucidflop.sweep import context
from lucidflop.sweep.context import Context

DFX = "sky130_fd_sc_hd__dfxtp_1"
COMMANDS = ["tran 2p 1.5n"]
VECTORS = ["v(q)"]


def _extraction(root: Path, extra: str) -> None:
    (root / "build/extracted").mkdir(parents=True)
    text = kit.plain_netlist().read_text().split(f".subckt {DFX} ")[1].split(".ends")[0]
    (root / "build/extracted" / f"{DFX}.spice").write_text(f".subckt {DFX} {text}{extra}.ends\n")


def test_a_changed_extraction_changes_the_key(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    _extraction(a, "")
    _extraction(b, "Cw0 CLK VGND 1e-17\n")
    ca = Context(cells.get(DFX), kit.corner("tt_025C_1v80"), "extracted", a)
    cb = Context(cells.get(DFX), kit.corner("tt_025C_1v80"), "extracted", b)
    assert ca.key_parts == cb.key_parts  # the netlist sits in the deck text, not in a part of its own
    assert step_key(ca.tran_deck(), COMMANDS, VECTORS, ca.key_parts, "probe") != step_key(
        cb.tran_deck(), COMMANDS, VECTORS, cb.key_parts, "probe"
    )


def test_a_changed_measurement_source_or_threshold_changes_the_key(tmp_path):
    th = Thresholds(vdd=1.8)
    package = tmp_path / "lucidflop"
    shutil.copytree(context.PACKAGE / "measure", package / "measure")
    one = context.readout_digest(th, package)
    readout = package / "measure" / "readout.py"
    text = readout.read_text()
    assert "side = np.sign(va - lv)" in text
    readout.write_text(text.replace("side = np.sign(va - lv)", "side = np.sign(va - lv - 1e-9)"))
    two = context.readout_digest(th, package)
    assert one != two
    assert context.readout_digest(Thresholds(vdd=1.8, output_rise=0.45), package) != two
