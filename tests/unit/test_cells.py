"""The catalogue: all 14 cells load, match the kit's ports, and bad input fails."""

from pathlib import Path

import pytest

from lucidflop import cells, kit

CASES = Path(__file__).parents[1] / "cases" / "cells"


def test_catalogue_holds_the_fourteen_cells_and_every_state_group():
    cs = cells.load()
    assert len(cs) == 14
    assert {c.state_group for c in cs.values()} == {"ff", "latch", "statetable", "combinational"}
    assert [n for n, c in cs.items() if c.status == "built"] == [
        "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1",
        "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__fa_2",
        "sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1",
        "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"]


def test_pins_equal_the_kit_netlist_ports():
    for name, c in cells.load().items():
        ports = kit.subckt_ports(kit.plain_netlist(), name)
        assert sorted(p for p in ports if p not in ("VGND", "VNB", "VPB", "VPWR")) == sorted(c.pins), name


def test_dfxtp_arcs_and_criteria():
    c = cells.get("sky130_fd_sc_hd__dfxtp_1")
    setup = c.arc("CLK", "D", "setup")
    assert setup.timing_type == "setup_rising" and setup.criterion == "ff_pushout"
    hold = c.arc("CLK", "D", "hold")
    assert hold.timing_type == "hold_rising" and hold.also == "q_still"
    assert [a.timing_type for a in c.delay_arcs()] == ["rising_edge"]


def test_unknown_cell_and_missing_arc_fail():
    with pytest.raises(cells.CatalogueError, match="unknown cell nokit_dff"):
        cells.get("nokit_dff")
    with pytest.raises(cells.CatalogueError, match="no setup arc CLK:Q"):
        cells.get("sky130_fd_sc_hd__dfxtp_1").arc("CLK", "Q", "setup")
    with pytest.raises(cells.CatalogueError, match="RELATED:CONSTRAINED"):
        cells.parse_arc("CLKD")


def test_garbled_missing_and_schema_breaking_catalogues_fail(tmp_path):
    with pytest.raises(cells.CatalogueError, match="garbled"):
        cells.load(CASES / "garbled.toml")
    with pytest.raises(cells.CatalogueError, match="missing catalogue"):
        cells.load(tmp_path / "none.toml")
    with pytest.raises(cells.CatalogueError, match="role 'clk'"):
        cells.load(CASES / "bad_role.toml")


def test_constraint_criteria_match_the_states_of_next_state():
    from lucidflop.sweep import states

    for cell in cells.load().values():
        if cell.state_group != "ff":
            continue
        for arc in cell.arcs:
            if arc.timing_type not in ("setup_rising", "hold_rising"):
                continue
            kind = arc.timing_type.split("_")[0]
            found = {st.criterion for edge in ("rise", "fall") for st in states.constraint_states(cell, arc.pin, kind, edge)}
            assert found == {arc.criterion, arc.also} - {None}, f"{cell.name} {arc.pin} {kind}"


def test_left_out_maps_a_netlist_to_its_reason(tmp_path):
    text = cells.CATALOGUE.read_text()
    assert "left_out = { plain = " in text
    bad = tmp_path / "cells.toml"
    bad.write_text(text.replace('left_out = { plain = "', 'left_out = { plain = 3, extracted = "', 1))
    with pytest.raises(cells.CatalogueError, match="left_out maps a netlist kind to its reason"):
        cells.load(bad)
