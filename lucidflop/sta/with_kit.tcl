# Time a design that needs kit cells as well as ours

proc setting {name {default ""}} {
  if {[info exists ::env($name)]} {
    return $::env($name)
  }
  if {$default eq ""} {
    error "$name is not set"
  }
  return $default
}

set kit_liberty [file join [setting PDK_ROOT] sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]
set our_liberty [setting LUCIDFLOP_LIB lib/extracted/lucidflop_extracted_tt_025C_1v80.lib]

# OpenSTA links each instance to the first library that holds its cell, then times a cell held by several
# libraries with the last one read. The kit goes first, so every cell of ours takes our timing and every
# other cell the kit's. An arc that our library leaves out keeps the kit's table, with Warning 1111.
read_liberty $kit_liberty
read_liberty $our_liberty

read_verilog [setting LUCIDFLOP_DESIGN]
link_design [setting LUCIDFLOP_TOP]
read_sdc [setting LUCIDFLOP_SDC]
report_checks -path_delay min_max -digits 3
