"""The cache key of a sweep holds the cell netlist's content and the measurement code with its thresholds
(design review S3): a new extraction or a fix in measure/ misses the cache."""

import shutil
from pathlib import Path

from lucidflop import cells, kit
from lucidflop.measure import Thresholds
from lucidflop.sweep import context
from lucidflop.sweep.context import Context

DFX = "sky130_fd_sc_hd__dfxtp_1"


def _extraction(root: Path, extra: str) -> None:
    (root / "build/extracted").mkdir(parents=True)
    text = kit.plain_netlist().read_text().split(f".subckt {DFX} ")[1].split(".ends")[0]
    (root / "build/extracted" / f"{DFX}.spice").write_text(f".subckt {DFX} {text}{extra}.ends\n")


def test_a_changed_extraction_changes_the_key(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    _extraction(a, "")
    _extraction(b, "Cw0 CLK VGND 1e-17\n")
    ka = Context(cells.get(DFX), kit.corner("tt_025C_1v80"), "extracted", a).key_parts
    kb = Context(cells.get(DFX), kit.corner("tt_025C_1v80"), "extracted", b).key_parts
    assert ka["netlists"] != kb["netlists"]
    assert ka["measure"] == kb["measure"] and ka["kit"] == kb["kit"] and ka["ngspice"] == kb["ngspice"]


def test_a_changed_measurement_source_or_threshold_changes_the_key(tmp_path, monkeypatch):
    th = Thresholds(vdd=1.8)
    pkg = tmp_path / "lucidflop"
    for sub in ("measure", "sweep"):
        shutil.copytree(context.PACKAGE / sub, pkg / sub)
    monkeypatch.setattr(context, "PACKAGE", pkg)
    one = context.measurement_digest(th)
    crossings = pkg / "measure" / "crossings.py"
    crossings.write_text(crossings.read_text().replace("last_crossing(ta, va", "first_crossing(ta, va"))
    two = context.measurement_digest(th)
    assert one != two
    assert context.measurement_digest(Thresholds(vdd=1.8, output_rise=0.45)) != two
