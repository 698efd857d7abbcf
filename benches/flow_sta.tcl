# One corner of the routed sastune_logic, with the project's SDC and the flow's extracted SPEF

# The tree is built, so the host ports' budgets count from its mean arrival.
set ::clock_tree_built 1
read_db $::env(FLOW_ODB)
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2

# cells other than fill, taps and decaps
set cells 0
foreach cell [get_cells *] {
  if {![regexp {^(FILLER|TAPCELL|DECAP)} [get_property $cell ref_name]]} {
    incr cells
  }
}

# worst path of each path group
foreach {kind delay} {setup max hold min} {
  foreach path [find_timing_paths -path_delay $delay -group_path_count 1 -endpoint_path_count 1] {
    set endpoint [get_full_name [get_property $path endpoint]]
    puts "${kind}_slack = [format %.2f [get_property $path slack]] $endpoint"
  }
}
puts "cells = $cells"
