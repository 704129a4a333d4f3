"""Liberty: read the shipped header and index grids, write our own library, look tables up."""

from lucidflop.liberty.header import (
    Header,
    read_cell_degrade_pct,
    read_cell_grids,
    read_header,
    read_lef_size,
    thresholds,
)
from lucidflop.liberty.interp import interp1, interp2
from lucidflop.liberty.model import FF, Cell, Latch, Library, PgPin, Pin, Statetable, Table, TestCell, TestPin, Timing
from lucidflop.liberty.parse import Group, LibertyError
from lucidflop.liberty.write import render_library, write_library

__all__ = [
    "FF", "Cell", "Group", "Header", "Latch", "LibertyError", "Library", "PgPin", "Pin", "Statetable",
    "Table", "TestCell", "TestPin", "Timing", "interp1", "interp2", "read_cell_degrade_pct", "read_cell_grids", "read_header",
    "read_lef_size", "render_library", "thresholds", "write_library",
]
