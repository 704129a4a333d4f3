# Time one design on one Liberty library read alone
read_liberty "{liberty}"
read_verilog "{design}"
link_design "{top}"
read_sdc "{sdc}"
check_setup -verbose

# library cells of the linked netlist, for the arc check
set names {}
foreach instance [get_cells -hierarchical *] {
  lappend names [get_property $instance ref_name]
}
foreach name [lsort -unique $names] {
  puts "lucidflop cell $name"
}

puts "lucidflop paths"
report_checks -path_delay min_max -digits 3
puts "lucidflop slack"
report_worst_slack -min -digits 3
report_worst_slack -max -digits 3
