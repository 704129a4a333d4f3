"""The written library's data model: every number in library units (time_unit, capacitive_load_unit).

    Table(index_1, index_2, values): values[i][j] at (index_1[i], index_2[j]); a 1-D table has
    index_2 None and values[i] at index_1[i].
    Timing.variables names the axes as Liberty's lu_table_template does, e.g.
    ("input_net_transition", "total_output_net_capacitance") for cell_rise,
    ("related_pin_transition", "constrained_pin_transition") for setup_rising rise_constraint,
    ("related_pin_transition",) for min_pulse_width.
    A cell holds at most one state group (ff, latch or statetable), and a combinational cell none.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from lucidflop.liberty.header import Header


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]] | list[float]

    @property
    def shape(self) -> tuple[int, ...]:
        if self.index_2 is None:
            return (len(self.index_1),)
        return (len(self.index_1), len(self.index_2))


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: dict[str, Table]
    variables: tuple[str, ...]
    when: str | None = None
    related_output_pin: str | None = None  # e.g. "Q" on a latch's GATE min_pulse_width


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool = False
    function: str | None = None
    # clock gate and statetable pins (a statetable output has a state_function and no function)
    clock_gate_clock_pin: bool = False
    clock_gate_enable_pin: bool = False
    clock_gate_out_pin: bool = False
    state_function: str | None = None
    internal_node: str | None = None  # on a pin of direction "internal": one of the statetable's internal nodes
    related_power_pin: str = "VPWR"
    related_ground_pin: str = "VGND"
    max_transition: float | None = None
    timings: list[Timing] = field(default_factory=list)
    # further simple attributes written as they are, e.g. ("max_capacitance", 0.16)
    extra_attrs: list[tuple[str, str | float]] = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass
class FF:
    iq: str
    iqn: str
    clocked_on: str
    next_state: str
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None


@dataclass
class Latch:
    iq: str
    iqn: str
    enable: str
    data_in: str
    clear: str | None = None
    preset: str | None = None


@dataclass
class Statetable:
    """statetable ("input_nodes", "internal_nodes") { table : "row,row,..." ; }"""

    input_nodes: str  # e.g. "CLK GATE"
    internal_nodes: str  # e.g. "M0"
    rows: list[str]  # e.g. ["L L : - : L", "L H : - : H", "H - : - : N"]


@dataclass
class TestPin:
    __test__ = False  # not a pytest class

    name: str
    direction: str
    function: str | None = None
    signal_type: str | None = None  # test_scan_in, test_scan_enable, test_scan_out, ...


@dataclass
class TestCell:
    """test_cell () { ff ...; pin ...; }: the cell's function with scan off, its scan pins by signal_type."""

    __test__ = False

    ff: FF
    pins: list[TestPin]


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list[PgPin]
    pins: list[Pin]
    ff: FF | None = None
    latch: Latch | None = None
    statetable: Statetable | None = None
    clock_gating_integrated_cell: str | None = None  # e.g. "latch_posedge"
    test_cell: TestCell | None = None
    # simple attributes written as they are, e.g. ("cell_footprint", "sky130_fd_sc_hd__dlxtp")
    extra_attrs: list[tuple[str, str | float]] = field(default_factory=list)
    comment: str | None = None


@dataclass
class Library:
    name: str
    header: Header
    cells: list[Cell]
    comments: list[str]
