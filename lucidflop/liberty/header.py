"""Read the shipped library's header and each cell's index grids; read cell size from the LEF.

Only the header (units, thresholds, slew derate, operating conditions, voltage_map, templates,
driver waveform) and each timing table's index_1/index_2 are read. No table value is returned by
anything here: the written library's numbers come from our own ngspice runs.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from lucidflop.liberty.parse import (
    Group,
    LibertyError,
    find_cell_text,
    floats,
    number,
    read_header_text,
    read_text,
)


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    temperature: float
    voltage: float
    tree_type: str


@dataclass(frozen=True)
class DriverWaveform:
    """normalized_driver_waveform (template): time at each (input_net_transition, normalized_voltage)."""

    template: str
    name: str | None  # driver_waveform_name
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class Header:
    library_name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    delay_model: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: OperatingConditions
    default_operating_conditions: str
    voltage_map: list[tuple[str, float]]
    driver_model: str
    normalized_driver_waveform: DriverWaveform | None
    violation_delay_degrade_pct: float | None
    # lu_table_template name -> (variables, indices); indices[k] is the template's index_{k+1}
    lu_table_templates: dict[str, tuple[tuple[str, ...], tuple[tuple[float, ...], ...]]]


_STRING_ATTRS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "delay_model",
    "default_operating_conditions",
    "driver_model",
)
NUMBER_ATTRS = (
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
)


def _required(g: Group, name: str) -> str:
    v = g.simple(name)
    if v is None:
        raise LibertyError(f"{g.where()}: {g.kind} ({', '.join(g.args)}) has no {name}")
    return v


def _num(g: Group, name: str) -> float:
    return number(_required(g, name), g.where(g.line_of(name)), name)


def _degrade_pct(g: Group) -> list[float]:
    """Every violation_delay_degrade_pct in g and its subgroups."""
    out = [number(v, g.where(ln), "violation_delay_degrade_pct") for v, ln in g.find("violation_delay_degrade_pct")]
    for sub in g.groups:
        out.extend(_degrade_pct(sub))
    return out


def _template(g: Group) -> tuple[tuple[str, ...], tuple[tuple[float, ...], ...]]:
    variables = []
    indices = []
    for k in (1, 2, 3):
        var = g.simple(f"variable_{k}")
        idx = g.complex(f"index_{k}")
        if var is None:
            if idx is not None:
                raise LibertyError(f"{g.where(g.line_of(f'index_{k}'))}: index_{k} without variable_{k}")
            break
        variables.append(var)
        if idx is None:
            raise LibertyError(f"{g.where()}: lu_table_template {g.args} has variable_{k} but no index_{k}")
        indices.append(tuple(floats(idx, g.where(g.line_of(f"index_{k}")), f"index_{k}")))
    if not variables:
        raise LibertyError(f"{g.where()}: lu_table_template {g.args} has no variable_1")
    return tuple(variables), tuple(indices)


def _driver_waveform(lib: Group) -> DriverWaveform | None:
    found = lib.subgroups("normalized_driver_waveform")
    if not found:
        return None
    if len(found) > 1:
        raise LibertyError(f"{found[1].where()}: more than one normalized_driver_waveform")
    g = found[0]
    if len(g.args) != 1:
        raise LibertyError(f"{g.where()}: normalized_driver_waveform needs one template name")
    i1, i2, vals = g.complex("index_1"), g.complex("index_2"), g.complex("values")
    for name, v in (("index_1", i1), ("index_2", i2), ("values", vals)):
        if v is None:
            raise LibertyError(f"{g.where()}: normalized_driver_waveform has no {name}")
    index_1 = tuple(floats(i1, g.where(g.line_of("index_1")), "index_1"))
    index_2 = tuple(floats(i2, g.where(g.line_of("index_2")), "index_2"))
    rows = tuple(tuple(floats(r, g.where(g.line_of("values")), "values")) for r in vals)
    if len(rows) != len(index_1) or any(len(r) != len(index_2) for r in rows):
        raise LibertyError(
            f"{g.where(g.line_of('values'))}: normalized_driver_waveform values are not "
            f"{len(index_1)}x{len(index_2)}"
        )
    return DriverWaveform(g.args[0], g.simple("driver_waveform_name"), index_1, index_2, rows)


def header_from_group(lib: Group) -> Header:
    """Header from a parsed library group (cells, if present, are not looked at)."""
    if len(lib.args) != 1:
        raise LibertyError(f"{lib.where()}: library needs one name")
    s = {name: _required(lib, name) for name in _STRING_ATTRS}
    n = {name: _num(lib, name) for name in NUMBER_ATTRS}

    clu = lib.complex("capacitive_load_unit")
    if clu is None:
        raise LibertyError(f"{lib.where()}: library has no capacitive_load_unit")
    if len(clu) != 2:
        raise LibertyError(f"{lib.where(lib.line_of('capacitive_load_unit'))}: capacitive_load_unit needs (number, unit)")
    cap_unit = (number(clu[0], lib.where(lib.line_of("capacitive_load_unit")), "capacitive_load_unit"), clu[1])

    default_oc = s["default_operating_conditions"]
    ocs = [g for g in lib.subgroups("operating_conditions") if g.args == (default_oc,)]
    if len(ocs) != 1:
        raise LibertyError(
            f"{lib.where()}: default_operating_conditions {default_oc!r} names "
            f"{len(ocs)} operating_conditions groups, expected one"
        )
    ocg = ocs[0]
    oc = OperatingConditions(
        name=default_oc,
        process=_num(ocg, "process"),
        temperature=_num(ocg, "temperature"),
        voltage=_num(ocg, "voltage"),
        tree_type=_required(ocg, "tree_type"),
    )

    vmap = []
    for v, ln in lib.find("voltage_map"):
        if not isinstance(v, tuple) or len(v) != 2:
            raise LibertyError(f"{lib.where(ln)}: voltage_map needs (name, volts)")
        vmap.append((v[0], number(v[1], lib.where(ln), "voltage_map")))
    if not vmap:
        raise LibertyError(f"{lib.where()}: library has no voltage_map")

    templates = {}
    for g in lib.subgroups("lu_table_template"):
        if len(g.args) != 1:
            raise LibertyError(f"{g.where()}: lu_table_template needs one name")
        if g.args[0] in templates:
            raise LibertyError(f"{g.where()}: lu_table_template {g.args[0]} given twice")
        templates[g.args[0]] = _template(g)

    degrade = sorted(set(_degrade_pct(lib)))
    if len(degrade) > 1:
        raise LibertyError(f"{lib.where()}: header holds violation_delay_degrade_pct values {degrade}, expected one")

    return Header(
        library_name=lib.args[0],
        capacitive_load_unit=cap_unit,
        operating_conditions=oc,
        voltage_map=vmap,
        normalized_driver_waveform=_driver_waveform(lib),
        violation_delay_degrade_pct=degrade[0] if degrade else None,
        lu_table_templates=templates,
        **s,
        **n,
    )


def read_header(path: str | Path) -> Header:
    """The library header of a Liberty file: everything before its first `cell (`.

    $ python -c 'from lucidflop.liberty.header import *; import os; \
        h = read_header(os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"); \
        print(h.time_unit, h.capacitive_load_unit, h.nom_voltage, sorted(h.lu_table_templates))'
    1ns (1.0, 'pf') 1.8 ['constraint_3_0_1', 'del_1_7_7', 'driver_waveform_template', 'vio_3_3_1']
    """
    return header_from_group(read_header_text(read_text(path), str(path)))


def thresholds(header: Header) -> dict[str, float]:
    """Thresholds as fractions of the supply, keyed as lucidflop.measure.Thresholds takes them."""
    h = header
    return {
        "input_rise": h.input_threshold_pct_rise / 100.0,
        "input_fall": h.input_threshold_pct_fall / 100.0,
        "output_rise": h.output_threshold_pct_rise / 100.0,
        "output_fall": h.output_threshold_pct_fall / 100.0,
        "slew_lower_rise": h.slew_lower_threshold_pct_rise / 100.0,
        "slew_upper_rise": h.slew_upper_threshold_pct_rise / 100.0,
        "slew_lower_fall": h.slew_lower_threshold_pct_fall / 100.0,
        "slew_upper_fall": h.slew_upper_threshold_pct_fall / 100.0,
        "slew_derate": h.slew_derate_from_library,
    }


# Liberty's timing tables (Liberty Reference Manual, "timing Group"): the only groups whose grids
# read_cell_grids returns. Power tables (internal_power) are not read.
TIMING_TABLES = (
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
)

GridKey = tuple[str, str, str, str]  # (pin, related_pin, timing_type, table_name)
Grid = tuple[list[float], list[float] | None]


def _grids_of_cell(cell: Group) -> dict[GridKey, Grid]:
    out: dict[GridKey, Grid] = {}
    for pin in cell.subgroups("pin"):
        if len(pin.args) != 1:
            raise LibertyError(f"{pin.where()}: pin needs one name")
        for t in pin.subgroups("timing"):
            related = t.simple("related_pin")
            if related is None:
                raise LibertyError(f"{t.where()}: timing of pin {pin.args[0]} has no related_pin")
            ttype = t.simple("timing_type")
            if ttype is None:
                # Liberty's default timing_type is combinational; said here, not guessed silently.
                raise LibertyError(f"{t.where()}: timing of pin {pin.args[0]} has no timing_type")
            for tab in t.groups:
                if tab.kind not in TIMING_TABLES:
                    continue
                i1, i2 = tab.complex("index_1"), tab.complex("index_2")
                if tab.complex("index_3") is not None:
                    raise LibertyError(f"{tab.where()}: {tab.kind} has index_3; 3-D tables are not read")
                if i1 is None:
                    if tab.args != ("scalar",):
                        raise LibertyError(
                            f"{tab.where()}: {tab.kind} ({', '.join(tab.args)}) has no index_1 of its own"
                        )
                    grid: Grid = ([], None)  # a scalar table has no grid
                else:
                    g1 = floats(i1, tab.where(tab.line_of("index_1")), "index_1")
                    g2 = None if i2 is None else floats(i2, tab.where(tab.line_of("index_2")), "index_2")
                    grid = (g1, g2)
                key = (pin.args[0], related, ttype, tab.kind)
                if key in out and out[key] != grid:
                    raise LibertyError(
                        f"{tab.where()}: {key} appears twice with different grids "
                        f"(timing groups split by `when`?)"
                    )
                out[key] = grid
    return out


def read_cell_grids(path: str | Path, cell: str) -> dict[GridKey, Grid]:
    """Index grids of each timing table of one cell, in library units; never a table value.

    Key (pin, related_pin, timing_type, table_name), e.g. ('Q', 'CLK', 'rising_edge', 'cell_rise')
    -> (index_1, index_2); a 1-D table has index_2 None; a ("scalar") table has index_1 [].
    """
    text = read_text(path)
    return _grids_of_cell(find_cell_text(text, cell, str(path)))


def read_cell_degrade_pct(path: str | Path, cell: str) -> dict[tuple[str, str, str], float]:
    """violation_delay_degrade_pct of each timing group of one cell: (pin, related_pin, timing_type) -> pct.

    The kit's header only defines this attribute (define(violation_delay_degrade_pct,timing,string));
    its values stand in the cells' timing groups, so Header.violation_delay_degrade_pct is None there.
    """
    g = find_cell_text(read_text(path), cell, str(path))
    out: dict[tuple[str, str, str], float] = {}
    for pin in g.subgroups("pin"):
        for t in pin.subgroups("timing"):
            v = t.simple("violation_delay_degrade_pct")
            if v is None:
                continue
            related, ttype = t.simple("related_pin"), t.simple("timing_type")
            if related is None or ttype is None:
                raise LibertyError(f"{t.where()}: timing of pin {pin.args[0]} lacks related_pin or timing_type")
            key = (pin.args[0], related, ttype)
            pct = number(v, t.where(t.line_of("violation_delay_degrade_pct")), "violation_delay_degrade_pct")
            if key in out and out[key] != pct:
                raise LibertyError(f"{t.where()}: {key} has two violation_delay_degrade_pct values")
            out[key] = pct
    return out


_LEF_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_lef_size(lef_path: str | Path, cell: str) -> tuple[float, float]:
    """(width_um, height_um) from `MACRO cell ... SIZE w BY h ; ... END cell` of a LEF file."""
    p = Path(lef_path)
    if not p.is_file():
        raise LibertyError(f"LEF file not found: {p}")
    text = p.read_text(encoding="utf-8")
    starts = list(re.finditer(r"^[ \t]*MACRO[ \t]+" + re.escape(cell) + r"[ \t]*$", text, re.M))
    if not starts:
        raise LibertyError(f"{p}: no MACRO {cell}")
    if len(starts) > 1:
        raise LibertyError(f"{p}: MACRO {cell} given {len(starts)} times")
    start = starts[0]
    line = text.count("\n", 0, start.start()) + 1
    end = re.compile(r"^[ \t]*END[ \t]+" + re.escape(cell) + r"[ \t]*$", re.M).search(text, start.end())
    if end is None:
        raise LibertyError(f"{p}:{line}: MACRO {cell} has no END {cell}")
    body = text[start.end() : end.start()]
    sizes = re.findall(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", body, re.M)
    if len(sizes) != 1:
        raise LibertyError(f"{p}:{line}: MACRO {cell} has {len(sizes)} SIZE statements, expected one")
    w, h = sizes[0]
    if not (re.fullmatch(_LEF_NUM, w) and re.fullmatch(_LEF_NUM, h)):
        raise LibertyError(f"{p}:{line}: MACRO {cell} SIZE {w} BY {h} is not two numbers")
    wf, hf = float(w), float(h)
    if wf <= 0 or hf <= 0:
        raise LibertyError(f"{p}:{line}: MACRO {cell} SIZE {w} BY {h} is not positive")
    return wf, hf
