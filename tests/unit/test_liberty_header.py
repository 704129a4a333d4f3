"""The shipped tt_025C_1v80 header, each cell's index grids (never values), the LEF size reader."""

import os
import re
from pathlib import Path

import pytest

from lucidflop.liberty.header import (
    read_cell_degrade_pct,
    read_cell_grids,
    read_header,
    read_lef_size,
    thresholds,
)
from lucidflop.liberty.parse import LibertyError, find_cell_text, floats, read_text

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty"
DFF = "sky130_fd_sc_hd__dfxtp_1"


def kit(rel: str) -> Path:
    """A file of the kit under $PDK_ROOT; an unset $PDK_ROOT or a missing file fails the test."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("$PDK_ROOT is not set: the kit's Liberty and LEF are needed")
    p = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / rel
    if not p.is_file():
        pytest.fail(f"kit file missing: {p}")
    return p


def kit_lib() -> Path:
    return kit("lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def kit_lef() -> Path:
    return kit("lef/sky130_fd_sc_hd.lef")


def test_kit_header():
    h = read_header(kit_lib())
    assert h.library_name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert h.time_unit == "1ns"
    assert h.capacitive_load_unit == (1.0, "pf")
    assert (h.voltage_unit, h.current_unit, h.leakage_power_unit) == ("1V", "1mA", "1nW")
    assert h.delay_model == "table_lookup"
    assert (h.input_threshold_pct_rise, h.input_threshold_pct_fall) == (50.0, 50.0)
    assert (h.output_threshold_pct_rise, h.output_threshold_pct_fall) == (50.0, 50.0)
    assert (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise) == (20.0, 80.0)
    assert (h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall) == (20.0, 80.0)
    assert h.slew_derate_from_library == 1.0
    assert h.nom_voltage == 1.8 and h.nom_temperature == 25.0 and h.nom_process == 1.0
    oc = h.operating_conditions
    assert (oc.name, oc.voltage, oc.temperature, oc.process) == ("tt_025C_1v80", 1.8, 25.0, 1.0)
    assert h.default_operating_conditions == "tt_025C_1v80"
    assert ("VPWR", 1.8) in h.voltage_map and ("VGND", 0.0) in h.voltage_map
    assert h.driver_model == "ramp"
    w = h.normalized_driver_waveform
    assert w is not None and w.name == "ramp" and w.index_2 == (0.0, 0.5, 1.0)
    assert h.lu_table_templates["del_1_7_7"][0] == ("input_net_transition", "total_output_net_capacitance")
    assert h.lu_table_templates["vio_3_3_1"][0] == ("related_pin_transition", "constrained_pin_transition")
    # the kit's header only define()s violation_delay_degrade_pct; its values stand in timing groups
    assert h.violation_delay_degrade_pct is None


def test_thresholds_are_fractions():
    assert thresholds(read_header(kit_lib())) == {
        "input_rise": 0.5,
        "input_fall": 0.5,
        "output_rise": 0.5,
        "output_fall": 0.5,
        "slew_lower_rise": 0.2,
        "slew_upper_rise": 0.8,
        "slew_lower_fall": 0.2,
        "slew_upper_fall": 0.8,
        "slew_derate": 1.0,
    }


def test_thresholds_keep_rise_and_fall_apart():
    # the small header has different rise and fall thresholds; a swap shows here
    t = thresholds(read_header(CASES / "header_small.lib"))
    assert (t["input_rise"], t["input_fall"]) == (0.4, 0.5)
    assert (t["output_rise"], t["output_fall"]) == (0.6, 0.5)
    assert (t["slew_lower_rise"], t["slew_lower_fall"]) == (0.2, 0.1)
    assert (t["slew_upper_rise"], t["slew_upper_fall"]) == (0.8, 0.9)
    assert t["slew_derate"] == 0.5


def test_default_operating_conditions_picked_by_name():
    # the small header lists ss_100C_1v60 first; tt_025C_1v80 is the default
    oc = read_header(CASES / "header_small.lib").operating_conditions
    assert (oc.name, oc.voltage, oc.temperature) == ("tt_025C_1v80", 1.8, 25.0)


def test_kit_cell_grids():
    g = read_cell_grids(kit_lib(), DFF)
    i1, i2 = g[("Q", "CLK", "rising_edge", "cell_rise")]
    assert len(i1) == 7 and len(i2) == 7
    assert i1[0] == 0.01 and i1[-1] == 1.5
    assert i2[0] == 0.0005 and i2[-1] == 0.162058
    for name in ("cell_fall", "rise_transition", "fall_transition"):
        assert g[("Q", "CLK", "rising_edge", name)] == (i1, i2)
    for ttype in ("setup_rising", "hold_rising"):
        for name in ("rise_constraint", "fall_constraint"):
            assert g[("D", "CLK", ttype, name)] == ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
    assert g[("CLK", "CLK", "min_pulse_width", "rise_constraint")] == ([0.01, 0.5, 1.5], None)
    assert len(g) == 10


def test_grid_api_returns_no_values():
    g = read_cell_grids(kit_lib(), DFF)
    returned = []
    for key, grid in g.items():
        assert len(key) == 4 and len(grid) == 2
        i1, i2 = grid
        assert isinstance(i1, list) and (i2 is None or isinstance(i2, list))
        returned += i1 + (i2 or [])
    # every number the cell's `values` attributes hold, read here by the test only
    text = read_text(kit_lib())
    cell = find_cell_text(text, DFF, "kit")
    values = set()

    def walk(group):
        for (name, v), line in zip(group.attrs, group.attr_lines):
            if name == "values":
                values.update(floats(v, str(line), "values"))
        for sub in group.groups:
            walk(sub)

    walk(cell)
    assert len(values) > 300
    assert not (set(returned) & values)
    # and every returned number is an index point written in the cell's index_1/index_2
    start = text.index(f'cell ("{DFF}")')
    end = text.index('cell ("', start + 10)
    index_text = " ".join(re.findall(r'index_[12]\("([^"]*)"\)', text[start:end]))
    index_points = {float(x) for x in re.split(r"[,\s]+", index_text) if x}
    assert set(returned) <= index_points


def test_scalar_table_has_empty_grid_and_continued_index():
    g = read_cell_grids(CASES / "header_small.lib", "small_buf_1")
    assert g == {
        ("X", "A", "combinational", "cell_rise"): ([0.01, 1.5], [0.0005, 0.02, 0.16]),
        ("X", "A", "combinational", "rise_transition"): ([], None),
    }


def test_kit_degrade_pct_from_timing_groups():
    assert read_cell_degrade_pct(kit_lib(), DFF) == {
        ("CLK", "CLK", "min_pulse_width"): 10.0,
        ("D", "CLK", "setup_rising"): 10.0,
        ("D", "CLK", "hold_rising"): 10.0,
    }


def test_header_degrade_pct_when_present(tmp_path):
    text = (CASES / "header_small.lib").read_text()
    p = tmp_path / "h.lib"
    p.write_text(text.replace('    driver_model : "ramp";', '    driver_model : "ramp";\n    violation_delay_degrade_pct : 10.0;'))
    assert read_header(p).violation_delay_degrade_pct == 10.0


def test_unknown_cell_fails():
    with pytest.raises(LibertyError, match="no cell 'nokit_dff'"):
        read_cell_grids(kit_lib(), "nokit_dff")


def test_missing_file_fails():
    with pytest.raises(LibertyError, match="Liberty file not found: .*nokit_tt.lib"):
        read_header(CASES / "nokit_tt.lib")
    with pytest.raises(LibertyError, match="Liberty file not found"):
        read_cell_grids(CASES / "nokit_tt.lib", DFF)


REQUIRED = [
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "delay_model",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
    "voltage_map",
    "driver_model",
    # inside operating_conditions
    "voltage",
    "temperature",
    "process",
    "tree_type",
]


@pytest.mark.parametrize("attr", REQUIRED)
def test_missing_required_attribute_is_named(tmp_path, attr):
    text = (CASES / "header_small.lib").read_text()
    cut = re.sub(rf"^[ \t]*{attr}[ \t]*[:(].*\n", "", text, flags=re.M)
    assert cut != text
    p = tmp_path / "cut.lib"
    p.write_text(cut)
    with pytest.raises(LibertyError, match=rf"\b{attr}\b"):
        read_header(p)


def test_garbled_header_number_names_line(tmp_path):
    text = (CASES / "header_small.lib").read_text()
    p = tmp_path / "bad.lib"
    p.write_text(text.replace("nom_voltage : 1.8000000000;", "nom_voltage : 1.8V;"))
    with pytest.raises(LibertyError, match=r"bad\.lib:44: nom_voltage: '1.8V' is not a number"):
        read_header(p)


def test_default_operating_conditions_must_exist(tmp_path):
    text = (CASES / "header_small.lib").read_text()
    p = tmp_path / "oc.lib"
    p.write_text(text.replace('default_operating_conditions : "tt_025C_1v80"', 'default_operating_conditions : "nokit_tt"'))
    with pytest.raises(LibertyError, match="'nokit_tt' names 0 operating_conditions"):
        read_header(p)


def test_lef_size_gives_area():
    w, h = read_lef_size(kit_lef(), DFF)
    assert (w, h) == (7.36, 2.72)
    assert w * h == pytest.approx(20.0192, abs=1e-9)
    # dfxtp_2 is a different width: the right MACRO is read, not the first SIZE after it
    assert read_lef_size(kit_lef(), "sky130_fd_sc_hd__dfxtp_2") == (7.82, 2.72)


def test_lef_unknown_macro_and_missing_file():
    with pytest.raises(LibertyError, match="no MACRO nokit_dff"):
        read_lef_size(kit_lef(), "nokit_dff")
    with pytest.raises(LibertyError, match="LEF file not found"):
        read_lef_size(CASES / "nokit.lef", DFF)


@pytest.mark.parametrize(
    "body, message",
    [
        ("  CLASS CORE ;\n", "has 0 SIZE statements"),
        ("  SIZE 1.0 BY 2.7 ;\n  SIZE 1.0 BY 2.7 ;\n", "has 2 SIZE statements"),
        ("  SIZE 1.0 BY abc ;\n", "SIZE 1.0 BY abc is not two numbers"),
        ("  SIZE 0 BY 2.72 ;\n", "SIZE 0 BY 2.72 is not positive"),
    ],
)
def test_lef_garbled_macro_fails(tmp_path, body, message):
    p = tmp_path / "t.lef"
    p.write_text(f"VERSION 5.7 ;\nMACRO nokit_dff\n{body}END nokit_dff\nEND LIBRARY\n")
    with pytest.raises(LibertyError, match=rf"t\.lef:2: MACRO nokit_dff {message}"):
        read_lef_size(p, "nokit_dff")


def test_lef_macro_without_end_fails(tmp_path):
    p = tmp_path / "t.lef"
    p.write_text("MACRO nokit_dff\n  SIZE 1.0 BY 2.72 ;\nEND LIBRARY\n")
    with pytest.raises(LibertyError, match="has no END nokit_dff"):
        read_lef_size(p, "nokit_dff")
