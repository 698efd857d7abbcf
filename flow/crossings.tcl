# Endpoints of every path between the two dies' clocks in the synthesised sastune_logic
read_db $::env(FLOW_ODB)
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)

foreach {from to} {tx rx rx tx} {
  set paths [find_timing_paths -from [get_clocks ${from}_*] -to [get_clocks ${to}_*] \
               -path_delay max -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint]
  puts "crossings $from to $to: [llength $paths] endpoints"
  foreach path $paths {
    set pin [get_full_name [get_property $path endpoint]]
    set start [get_full_name [get_property $path startpoint]]
    puts "endpoint $from $to $pin from $start"
  }
}
