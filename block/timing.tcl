# run by block/timing.py: OpenSTA times the routed block at one corner
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design $::env(TIMING_DESIGN)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
report_units
report_parasitic_annotation

# the worst path to every endpoint
foreach {check delay} {setup max hold min} {
  set ends [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1]
  foreach end $ends {
    set from [get_full_name [get_property $end startpoint]]
    set to [get_full_name [get_property $end endpoint]]
    puts "timing path $check [get_property $end slack] $from $to"
  }
  report_checks -path_delay $delay -group_path_count 100000 -endpoint_path_count 1 \
    -format full_clock_expanded -fields {slew cap input_pins} -digits 3 >> $::env(TIMING_REPORT)
}
puts "timing done"
