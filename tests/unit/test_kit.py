"""Kit paths, the model fingerprint and its include walk, and the one-line errors."""

import pytest

from lucidflop import kit


def test_missing_pdk_root_is_one_line(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match=r"\$PDK_ROOT is not set"):
        kit.model_lib()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(kit.KitError, match="holds no sky130A"):
        kit.model_lib()


def _fake_lib(tmp_path, body="* a\n"):
    (tmp_path / "sub").mkdir(exist_ok=True)
    (tmp_path / "sub" / "a.spice").write_text(body + ".include ../b.spice\n")
    (tmp_path / "b.spice").write_text("* b\n")
    lib = tmp_path / "m.lib.spice"
    lib.write_text(".lib tt\n.include sub/a.spice\n.endl tt\n.lib ss\n.include c.spice\n.endl ss\n")
    return lib


def test_section_walk_follows_includes_and_fingerprint_sees_content(tmp_path):
    lib = _fake_lib(tmp_path)
    files = kit.section_files(lib, "tt")
    assert [f.name for f in files] == ["m.lib.spice", "a.spice", "b.spice"]
    one = kit._fingerprint(str(lib), "tt")
    (tmp_path / "b.spice").write_text("* b changed\n")
    kit._fingerprint.cache_clear()
    assert kit._fingerprint(str(lib), "tt") != one


def test_missing_section_or_include_fails(tmp_path):
    lib = _fake_lib(tmp_path)
    with pytest.raises(kit.KitError, match="section ff not found"):
        kit.section_files(lib, "ff")
    with pytest.raises(kit.KitError, match="missing model file"):
        kit.section_files(lib, "ss")


def test_missing_extraction_names_the_command(tmp_path):
    with pytest.raises(kit.KitError, match="signoff extract signoff/extracted.toml sky130_fd_sc_hd__dfxtp_1"):
        kit.extracted_netlist("sky130_fd_sc_hd__dfxtp_1", tmp_path)


def test_kit_paths_and_ports():
    assert kit.corner("tt_025C_1v80").section == "tt"
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner("ss_100C_1v60")
    assert kit.subckt_ports(kit.plain_netlist(), "sky130_fd_sc_hd__dfxtp_1") == [
        "CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    with pytest.raises(kit.KitError, match="no .subckt nokit_dff"):
        kit.subckt_ports(kit.plain_netlist(), "nokit_dff")
