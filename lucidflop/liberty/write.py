"""Write a Library (lucidflop.liberty.model) as Liberty that OpenSTA and Yosys read.

The file starts with a /* */ comment holding lib.comments (generator, run id, netlist, added grid
points), then the library group: units, thresholds, slew derate, nom_*, operating_conditions,
voltage_map, delay_model, driver_model, the normalized_driver_waveform, one lu_table_template per
distinct (variables, sizes) the tables use, then the cells. Each table carries its own index_1 and
index_2; the templates hold placeholder indices 1..n as the kit's templates do. Numbers are written
with 10 significant digits. The text is rendered in full before anything is written, then written
to a temporary name beside the target and renamed: a failure leaves no half-written file. The same
Library gives the same bytes.
"""

from __future__ import annotations

import math
import os
import re
from dataclasses import fields
from pathlib import Path

from lucidflop.liberty.header import NUMBER_ATTRS, TIMING_TABLES, Header
from lucidflop.liberty.model import Cell, Library, Pin, Statetable, Table, Timing
from lucidflop.liberty.parse import LibertyError

# Template name per axis variables; {n1}, {n2} are the table's sizes (the kit's del_1_7_7,
# vio_3_3_1 and constraint_3_0_1 follow these patterns).
TEMPLATE_NAMES = {
    ("input_net_transition", "total_output_net_capacitance"): "del_1_{n1}_{n2}",
    ("related_pin_transition", "constrained_pin_transition"): "vio_{n1}_{n2}_1",
    ("related_pin_transition",): "constraint_{n1}_0_1",
}

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output", "inout", "internal")
STATE_GROUPS = ("ff", "latch", "statetable")
# clock gates whose only pins are clock, enable and out (no test or observe pin)
GATING_STYLES = ("latch_posedge", "latch_negedge", "none_posedge", "none_negedge")
CLOCK_GATE_PINS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")
TYPED_PIN_ATTRS = {f.name for f in fields(Pin)} - {"name", "timings", "extra_attrs"}
TYPED_CELL_ATTRS = {"area", "clock_gating_integrated_cell"}
IND = "    "


def fmt(v: float, what: str) -> str:
    """A number with 10 significant digits; NaN or infinity is an error naming `what`."""
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise LibertyError(f"{what}: {v!r} is not a number")
    if not math.isfinite(v):
        raise LibertyError(f"{what}: {v!r} is not a finite number")
    s = f"{float(v):.10g}"
    return "0" if s == "-0" else s


def q(s: str, what: str) -> str:
    """A quoted Liberty string; quotes, backslashes and newlines inside are errors."""
    if not isinstance(s, str):
        raise LibertyError(f"{what}: {s!r} is not a string")
    if any(c in s for c in '"\\\n\r'):
        raise LibertyError(f"{what}: {s!r} holds a quote, backslash or newline")
    return f'"{s}"'


_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def names_in(expression: str) -> list[str]:
    """The pin and node names of a Liberty boolean expression such as "(CLK*M0)" or "!GATE_N"."""
    return _NAME.findall(expression)


def _attr_name(name: str, what: str) -> str:
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise LibertyError(f"{what}: {name!r} is not an attribute name")
    return name


def _attr_value(v: object, what: str) -> str:
    if isinstance(v, bool):
        return q("true" if v else "false", what)
    if isinstance(v, (int, float)):
        return fmt(v, what)
    if isinstance(v, str):
        return q(v, what)
    raise LibertyError(f"{what}: {v!r} is neither a string nor a number")


def _numlist(xs: list[float], what: str) -> str:
    return q(", ".join(fmt(x, what) for x in xs), what)


def _check_index(xs: list[float] | None, what: str) -> None:
    if xs is None or len(xs) == 0:
        raise LibertyError(f"{what}: empty index")
    for x in xs:
        fmt(x, what)
    for a, b in zip(xs, xs[1:]):
        if not b > a:
            raise LibertyError(f"{what}: index is not strictly increasing ({a} then {b})")


def check_table(t: Table, variables: tuple[str, ...], what: str) -> None:
    """Shape and numbers of one table against its variables; any mismatch is an error."""
    if len(variables) not in (1, 2):
        raise LibertyError(f"{what}: {len(variables)} variables; only 1-D and 2-D tables are written")
    if len(variables) == 1 and t.index_2 is not None:
        raise LibertyError(f"{what}: one variable {variables} but an index_2")
    if len(variables) == 2 and t.index_2 is None:
        raise LibertyError(f"{what}: two variables {variables} but no index_2")
    _check_index(t.index_1, f"{what} index_1")
    if t.index_2 is None:
        vals = t.values
        if len(vals) != len(t.index_1) or any(isinstance(v, (list, tuple)) for v in vals):
            raise LibertyError(f"{what}: values are not {len(t.index_1)} numbers")
        for v in vals:
            fmt(v, f"{what} values")
        return
    _check_index(t.index_2, f"{what} index_2")
    rows = t.values
    if len(rows) != len(t.index_1) or any(
        not isinstance(r, (list, tuple)) or len(r) != len(t.index_2) for r in rows
    ):
        raise LibertyError(f"{what}: values are not {len(t.index_1)}x{len(t.index_2)}")
    for r in rows:
        for v in r:
            fmt(v, f"{what} values")


def template_name(variables: tuple[str, ...], shape: tuple[int, ...]) -> str:
    pattern = TEMPLATE_NAMES.get(tuple(variables))
    if pattern is None:
        raise LibertyError(f"no lu_table_template name for variables {variables}; known: {list(TEMPLATE_NAMES)}")
    return pattern.format(n1=shape[0], n2=shape[1] if len(shape) > 1 else 0)


def _template_text(name: str, variables: tuple[str, ...], indices: list[list[float]]) -> list[str]:
    out = [f"{IND}lu_table_template ({q(name, 'template')}) {{"]
    for k, var in enumerate(variables, 1):
        out.append(f"{IND * 2}variable_{k} : {q(var, name)} ;")
    for k, idx in enumerate(indices, 1):
        out.append(f"{IND * 2}index_{k} ({_numlist(idx, name)}) ;")
    out.append(f"{IND}}}")
    return out


def _table_text(kind: str, tname: str, t: Table, depth: int, what: str) -> list[str]:
    i0, i1 = IND * depth, IND * (depth + 1)
    out = [f"{i0}{kind} ({q(tname, what)}) {{", f"{i1}index_1 ({_numlist(t.index_1, what)}) ;"]
    if t.index_2 is None:
        out.append(f"{i1}values ({_numlist(t.values, what)}) ;")
    else:
        out.append(f"{i1}index_2 ({_numlist(t.index_2, what)}) ;")
        rows = [_numlist(r, what) for r in t.values]
        if len(rows) == 1:
            out.append(f"{i1}values ({rows[0]}) ;")
        else:
            out.append(f"{i1}values ({rows[0]}, \\")
            out += [f"{i1}{IND}{r}, \\" for r in rows[1:-1]]
            out.append(f"{i1}{IND}{rows[-1]}) ;")
    out.append(f"{i0}}}")
    return out


def _header_text(h: Header, name: str) -> list[str]:
    i = IND
    out = [f"library ({q(name, 'library name')}) {{"]
    # driver_model is not a standard library attribute: the kit define()s it, and so do we
    out.append(f"{i}define (driver_model, library, string) ;")
    out += [
        f"{i}delay_model : {q(h.delay_model, 'delay_model')} ;",
        f"{i}time_unit : {q(h.time_unit, 'time_unit')} ;",
        f"{i}voltage_unit : {q(h.voltage_unit, 'voltage_unit')} ;",
        f"{i}current_unit : {q(h.current_unit, 'current_unit')} ;",
        f"{i}leakage_power_unit : {q(h.leakage_power_unit, 'leakage_power_unit')} ;",
        f"{i}pulling_resistance_unit : {q(h.pulling_resistance_unit, 'pulling_resistance_unit')} ;",
        f"{i}capacitive_load_unit ({fmt(h.capacitive_load_unit[0], 'capacitive_load_unit')}, "
        f"{q(h.capacitive_load_unit[1], 'capacitive_load_unit')}) ;",
    ]
    for attr in NUMBER_ATTRS:
        out.append(f"{i}{attr} : {fmt(getattr(h, attr), attr)} ;")
    oc = h.operating_conditions
    if oc.name != h.default_operating_conditions:
        raise LibertyError(
            f"operating_conditions {oc.name!r} is not default_operating_conditions {h.default_operating_conditions!r}"
        )
    out += [
        f"{i}operating_conditions ({q(oc.name, 'operating_conditions')}) {{",
        f"{i * 2}process : {fmt(oc.process, 'process')} ;",
        f"{i * 2}temperature : {fmt(oc.temperature, 'temperature')} ;",
        f"{i * 2}voltage : {fmt(oc.voltage, 'voltage')} ;",
        f"{i * 2}tree_type : {q(oc.tree_type, 'tree_type')} ;",
        f"{i}}}",
        f"{i}default_operating_conditions : {q(h.default_operating_conditions, 'default_operating_conditions')} ;",
    ]
    seen = set()
    for vname, volts in h.voltage_map:
        if vname in seen:
            raise LibertyError(f"voltage_map {vname!r} given twice")
        seen.add(vname)
        out.append(f"{i}voltage_map ({q(vname, 'voltage_map')}, {fmt(volts, 'voltage_map ' + vname)}) ;")
    out.append(f"{i}driver_model : {q(h.driver_model, 'driver_model')} ;")
    return out


def _driver_waveform_text(h: Header, used_names: set[str]) -> list[str]:
    w = h.normalized_driver_waveform
    if w is None:
        return []
    tpl = h.lu_table_templates.get(w.template)
    if tpl is None:
        raise LibertyError(f"normalized_driver_waveform names template {w.template!r}, which the header lacks")
    if w.template in used_names:
        raise LibertyError(f"driver waveform template {w.template!r} clashes with a table template name")
    variables, indices = tpl
    t = Table(list(w.index_1), list(w.index_2), [list(r) for r in w.values])
    check_table(t, variables, "normalized_driver_waveform")
    out = _template_text(w.template, variables, [list(x) for x in indices])
    body = _table_text("normalized_driver_waveform", w.template, t, 1, "normalized_driver_waveform")
    if w.name is not None:
        body.insert(1, f"{IND * 2}driver_waveform_name : {q(w.name, 'driver_waveform_name')} ;")
    return out + body


def _templates_used(lib: Library) -> dict[str, tuple[tuple[str, ...], tuple[int, ...]]]:
    used: dict[str, tuple[tuple[str, ...], tuple[int, ...]]] = {}
    for cell in lib.cells:
        for pin in cell.pins:
            for t in pin.timings:
                for tab_name, tab in t.tables.items():
                    what = f"{cell.name}/{pin.name} {t.timing_type} {tab_name}"
                    check_table(tab, t.variables, what)
                    name = template_name(t.variables, tab.shape)
                    key = (tuple(t.variables), tab.shape)
                    if name in used and used[name] != key:
                        raise LibertyError(f"template name {name} stands for {used[name]} and {key}")
                    used[name] = key
    return used


def _check_state_pins(cell: Cell, pin: Pin, w: str) -> None:
    """A pin's clock gate flags, state_function and internal_node against the cell's state group."""
    internals = cell.statetable.internal_nodes.split() if cell.statetable is not None else []
    for attr in CLOCK_GATE_PINS:
        if not getattr(pin, attr):
            continue
        if cell.clock_gating_integrated_cell is None:
            raise LibertyError(f"{w}: {attr} on a cell with no clock_gating_integrated_cell")
        wanted = "output" if attr == "clock_gate_out_pin" else "input"
        if pin.direction != wanted:
            raise LibertyError(f"{w}: {attr} on a pin of direction {pin.direction!r}, not {wanted!r}")
    if pin.state_function is not None:
        if pin.function is not None:
            raise LibertyError(f"{w}: both function and state_function given")
        known = {p.name for p in cell.pins if p.direction == "input"} | set(internals)
        for state in (cell.ff, cell.latch):
            if state is not None:
                known |= {state.iq, state.iqn}
        unknown = [n for n in names_in(pin.state_function) if n not in known]
        if unknown or not names_in(pin.state_function):
            raise LibertyError(f"{w}: state_function {pin.state_function!r} names {unknown or 'nothing'}, "
                               f"not input pins or internal nodes {sorted(known)}")
    if pin.direction == "internal" and pin.internal_node is None:
        raise LibertyError(f"{w}: an internal pin with no internal_node")
    if pin.internal_node is not None:
        if pin.direction not in ("internal", "output"):
            raise LibertyError(f"{w}: internal_node on a pin of direction {pin.direction!r}")
        if pin.internal_node not in internals:
            raise LibertyError(f"{w}: internal_node {pin.internal_node!r} is not an internal node of the "
                               f"cell's statetable {internals}")


def _pin_text(cell: Cell, pin: Pin, pg_names: set[str], pin_names: set[str]) -> list[str]:
    i2, i3 = IND * 2, IND * 3
    w = f"{cell.name}/{pin.name}"
    if pin.direction not in DIRECTIONS:
        raise LibertyError(f"{w}: direction {pin.direction!r} is not one of {DIRECTIONS}")
    _check_state_pins(cell, pin, w)
    out = [f"{i2}pin ({q(pin.name, w)}) {{", f"{i3}direction : {q(pin.direction, w)} ;"]
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
        v = getattr(pin, attr)
        if v is not None:
            if v < 0:
                raise LibertyError(f"{w}: {attr} {v} is negative")
            out.append(f"{i3}{attr} : {fmt(v, w + ' ' + attr)} ;")
    if pin.clock:
        out.append(f"{i3}clock : \"true\" ;")
    for attr in CLOCK_GATE_PINS:
        if getattr(pin, attr):
            out.append(f"{i3}{attr} : \"true\" ;")
    for attr in ("function", "state_function", "internal_node"):
        v = getattr(pin, attr)
        if v is not None:
            out.append(f"{i3}{attr} : {q(v, w + ' ' + attr)} ;")
    for attr in ("related_power_pin", "related_ground_pin"):
        v = getattr(pin, attr)
        if v is None:
            continue
        if v not in pg_names:
            raise LibertyError(f"{w}: {attr} {v!r} is not a pg_pin of the cell ({sorted(pg_names)})")
        out.append(f"{i3}{attr} : {q(v, w)} ;")
    if pin.max_transition is not None:
        out.append(f"{i3}max_transition : {fmt(pin.max_transition, w + ' max_transition')} ;")
    for name, v in pin.extra_attrs:
        if name in TYPED_PIN_ATTRS:
            raise LibertyError(f"{w}: {name} given in extra_attrs; it is a field of Pin")
        out.append(f"{i3}{_attr_name(name, w)} : {_attr_value(v, w + ' ' + name)} ;")
    for t in pin.timings:
        out += _timing_text(cell, pin, t, pin_names)
    out.append(f"{i2}}}")
    return out


def _timing_text(cell: Cell, pin: Pin, t: Timing, pin_names: set[str]) -> list[str]:
    i3, i4 = IND * 3, IND * 4
    w = f"{cell.name}/{pin.name} timing {t.related_pin} {t.timing_type}"
    for rp in t.related_pin.split():
        if rp not in pin_names:
            raise LibertyError(f"{w}: related_pin {rp!r} is not a pin of the cell")
    if not t.related_pin.strip():
        raise LibertyError(f"{w}: empty related_pin")
    if t.timing_sense is not None and t.timing_sense not in TIMING_SENSES:
        raise LibertyError(f"{w}: timing_sense {t.timing_sense!r} is not one of {TIMING_SENSES}")
    if not t.tables:
        raise LibertyError(f"{w}: no tables")
    unknown = sorted(set(t.tables) - set(TIMING_TABLES))
    if unknown:
        raise LibertyError(f"{w}: unknown tables {unknown}; written are {TIMING_TABLES}")
    out = [f"{i3}timing () {{", f"{i4}related_pin : {q(t.related_pin, w)} ;"]
    if t.related_output_pin is not None:
        outputs = [p.name for p in cell.pins if p.direction == "output"]
        if t.related_output_pin not in outputs:
            raise LibertyError(f"{w}: related_output_pin {t.related_output_pin!r} is not an output pin of the cell "
                               f"{outputs}")
        out.append(f"{i4}related_output_pin : {q(t.related_output_pin, w)} ;")
    if t.timing_sense is not None:
        out.append(f"{i4}timing_sense : {q(t.timing_sense, w)} ;")
    out.append(f"{i4}timing_type : {q(t.timing_type, w)} ;")
    if t.when is not None:
        out.append(f"{i4}when : {q(t.when, w)} ;")
    for kind in TIMING_TABLES:
        tab = t.tables.get(kind)
        if tab is not None:
            out += _table_text(kind, template_name(t.variables, tab.shape), tab, 4, f"{w} {kind}")
    out.append(f"{i3}}}")
    return out


def _cell_text(cell: Cell, voltage_names: set[str]) -> list[str]:
    i1, i2, i3 = IND, IND * 2, IND * 3
    c = cell.name
    out = []
    if cell.comment is not None:
        if "*/" in cell.comment:
            raise LibertyError(f"{c}: comment holds '*/'")
        out.append(f"{i1}/* {cell.comment} */")
    if not cell.area > 0:
        raise LibertyError(f"{c}: area {cell.area} is not positive")
    out += [f"{i1}cell ({q(c, 'cell name')}) {{", f"{i2}area : {fmt(cell.area, c + ' area')} ;"]
    if cell.clock_gating_integrated_cell is not None:
        out.append(f"{i2}clock_gating_integrated_cell : {_clock_gate(cell)} ;")
    for name, v in cell.extra_attrs:
        if name in TYPED_CELL_ATTRS:
            raise LibertyError(f"{c}: {name} given in extra_attrs; it is a field of Cell")
        out.append(f"{i2}{_attr_name(name, c)} : {_attr_value(v, c + ' ' + name)} ;")
    pg_names: set[str] = set()
    for pg in cell.pg_pins:
        if pg.name in pg_names:
            raise LibertyError(f"{c}: pg_pin {pg.name} given twice")
        pg_names.add(pg.name)
        if pg.voltage_name not in voltage_names:
            raise LibertyError(f"{c}: pg_pin {pg.name} voltage_name {pg.voltage_name!r} is not in the voltage_map")
        out += [
            f"{i2}pg_pin ({q(pg.name, c)}) {{",
            f"{i3}pg_type : {q(pg.pg_type, c)} ;",
            f"{i3}voltage_name : {q(pg.voltage_name, c)} ;",
        ]
        if pg.related_bias_pin is not None:
            out.append(f"{i3}related_bias_pin : {q(pg.related_bias_pin, c)} ;")
        if pg.physical_connection is not None:
            out.append(f"{i3}physical_connection : {q(pg.physical_connection, c)} ;")
        out.append(f"{i2}}}")
    for pg in cell.pg_pins:
        if pg.related_bias_pin is not None and pg.related_bias_pin not in pg_names:
            raise LibertyError(f"{c}: pg_pin {pg.name} related_bias_pin {pg.related_bias_pin!r} is not a pg_pin")
    pin_names = [p.name for p in cell.pins]
    if len(set(pin_names)) != len(pin_names):
        raise LibertyError(f"{c}: pin names repeat: {pin_names}")
    if set(pin_names) & pg_names:
        raise LibertyError(f"{c}: a pin and a pg_pin share a name: {sorted(set(pin_names) & pg_names)}")
    given = [kind for kind in STATE_GROUPS if getattr(cell, kind) is not None]
    if len(given) > 1:
        raise LibertyError(f"{c}: {' and '.join(given)} given; a cell holds at most one of {', '.join(STATE_GROUPS)}")
    if cell.ff is not None:
        f = cell.ff
        out.append(f"{i2}ff ({q(f.iq, c)}, {q(f.iqn, c)}) {{")
        for attr in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
            v = getattr(f, attr)
            if v is not None:
                out.append(f"{i3}{attr} : {q(v, c + ' ff ' + attr)} ;")
        out.append(f"{i2}}}")
    if cell.latch is not None:
        la = cell.latch
        inputs = [p.name for p in cell.pins if p.direction == "input"]
        out.append(f"{i2}latch ({q(la.iq, c)}, {q(la.iqn, c)}) {{")
        # the kit's order: data_in ahead of enable
        for attr in ("data_in", "enable", "clear", "preset"):
            v = getattr(la, attr)
            if v is None:
                continue
            text = q(v, c + " latch " + attr)
            if not names_in(v) or any(n not in inputs for n in names_in(v)):
                raise LibertyError(f"{c}: latch {attr} {v!r} is not a function of the cell's input pins {inputs}")
            out.append(f"{i3}{attr} : {text} ;")
        out.append(f"{i2}}}")
    if cell.statetable is not None:
        out += _statetable_text(c, cell.statetable, set(pin_names))
    for pin in cell.pins:
        out += _pin_text(cell, pin, pg_names, set(pin_names))
    if cell.test_cell is not None:
        out += _test_cell_text(cell, set(pin_names))
    out.append(f"{i1}}}")
    return out


def _clock_gate(cell: Cell) -> str:
    """The quoted clock_gating_integrated_cell value, once the cell has one pin of each clock gate kind."""
    c, style = cell.name, cell.clock_gating_integrated_cell
    if style not in GATING_STYLES:
        raise LibertyError(f"{c}: clock_gating_integrated_cell {style!r} is not one of {GATING_STYLES}")
    for attr in CLOCK_GATE_PINS:
        marked = [p.name for p in cell.pins if getattr(p, attr)]
        if len(marked) != 1:
            raise LibertyError(f"{c}: a {style} clock gate needs one pin with {attr}, found {marked}")
    return q(style, c)


def _statetable_text(c: str, st: Statetable, pin_names: set[str]) -> list[str]:
    """statetable ("IN1 IN2", "NODE") { table : "row,row" ; }, each row `inputs : nodes : next nodes`."""
    i2, i3 = IND * 2, IND * 3
    inputs, nodes = st.input_nodes.split(), st.internal_nodes.split()
    if not inputs or not nodes:
        raise LibertyError(f"{c}: statetable needs input and internal node names, got {st.input_nodes!r}, "
                           f"{st.internal_nodes!r}")
    unknown = [n for n in inputs if n not in pin_names]
    if unknown:
        raise LibertyError(f"{c}: statetable inputs {unknown} are not pins of the cell")
    if not st.rows:
        raise LibertyError(f"{c}: statetable has no rows")
    for row in st.rows:
        q(row, c + " statetable")
        parts = row.split(":")
        if "," in row or len(parts) != 3 or [len(p.split()) for p in parts] != [len(inputs), len(nodes), len(nodes)]:
            raise LibertyError(f"{c}: statetable row {row!r} is not {len(inputs)} input values : "
                               f"{len(nodes)} node values : {len(nodes)} next values")
    return [f"{i2}statetable ({q(st.input_nodes, c)}, {q(st.internal_nodes, c)}) {{",
            f'{i3}table : "{",".join(st.rows)}" ;',
            f"{i2}}}"]


SIGNAL_TYPES = {"test_scan_in", "test_scan_in_inverted", "test_scan_out", "test_scan_out_inverted",
                "test_scan_enable", "test_scan_enable_inverted", "test_scan_clock", "test_scan_clock_a",
                "test_scan_clock_b", "test_clock"}


def _test_cell_text(cell: Cell, pin_names: set[str]) -> list[str]:
    """The test_cell group (Liberty Reference Manual, cell group, test_cell): an ff and the pins."""
    i2, i3, i4 = IND * 2, IND * 3, IND * 4
    c, t = cell.name, cell.test_cell
    if cell.ff is None:
        raise LibertyError(f"{c}: a test_cell on a cell with no ff group")
    names = [p.name for p in t.pins]
    if len(set(names)) != len(names) or not set(names) <= pin_names:
        raise LibertyError(f"{c}: test_cell pins {names} repeat or name no pin of the cell")
    if not any(p.signal_type for p in t.pins):
        raise LibertyError(f"{c}: test_cell has no pin with a signal_type")
    out = [f"{i2}test_cell () {{", f"{i3}ff ({q(t.ff.iq, c)}, {q(t.ff.iqn, c)}) {{"]
    for attr in ("clocked_on", "next_state", "clear", "preset"):
        v = getattr(t.ff, attr)
        if v is not None:
            out.append(f"{IND * 4}{attr} : {q(v, c + ' test_cell ff ' + attr)} ;")
    out.append(f"{i3}}}")
    for p in t.pins:
        if p.direction not in ("input", "output"):
            raise LibertyError(f"{c}: test_cell pin {p.name} direction {p.direction!r}")
        if p.signal_type is not None and p.signal_type not in SIGNAL_TYPES:
            raise LibertyError(f"{c}: test_cell pin {p.name} signal_type {p.signal_type!r}")
        out += [f"{i3}pin ({q(p.name, c)}) {{", f"{i4}direction : {q(p.direction, c)} ;"]
        if p.function is not None:
            out.append(f"{i4}function : {q(p.function, c + ' test_cell function')} ;")
        if p.signal_type is not None:
            out.append(f"{i4}signal_type : {q(p.signal_type, c)} ;")
        out.append(f"{i3}}}")
    out.append(f"{i2}}}")
    return out


def render_library(lib: Library) -> str:
    """The whole Liberty text of lib; every check runs here, before any file is touched."""
    if not lib.comments:
        raise LibertyError("library comments are empty: the file must name its generator and run id")
    for line in lib.comments:
        if "*/" in line or "\n" in line:
            raise LibertyError(f"library comment {line!r} holds '*/' or a newline")
    names = [c.name for c in lib.cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"cell names repeat: {names}")
    if not lib.cells:
        raise LibertyError(f"library {lib.name}: no cells")
    h = lib.header
    used = _templates_used(lib)
    out = ["/*"] + [f" * {line}".rstrip() for line in lib.comments] + [" */"]
    out += _header_text(h, lib.name)
    out += _driver_waveform_text(h, set(used))
    for name in sorted(used):
        variables, shape = used[name]
        out += _template_text(name, variables, [list(range(1, n + 1)) for n in shape])
    voltage_names = {v for v, _ in h.voltage_map}
    for cell in lib.cells:
        out.append("")
        out += _cell_text(cell, voltage_names)
    out.append("}")
    return "\n".join(out) + "\n"


def write_library(lib: Library, path: str | Path) -> None:
    """Render lib, write it to a temporary name beside path and rename it to path."""
    text = render_library(lib)
    p = Path(path)
    if not p.parent.is_dir():
        raise LibertyError(f"folder for the Liberty file does not exist: {p.parent}")
    tmp = p.with_name(f".{p.name}.tmp{os.getpid()}")
    try:
        with open(tmp, "w", encoding="utf-8", newline="\n") as f:
            f.write(text)
            f.flush()
            os.fsync(f.fileno())
        os.replace(tmp, p)
    except OSError as exc:
        raise LibertyError(f"cannot write {p}: {exc.strerror or exc}") from exc
    finally:
        if tmp.exists():
            tmp.unlink()
