# the library has no buffer yet, so clock_tree_synthesis stops with RSZ-0110; the
# command is replaced for this step and the clock is routed as one net
rename clock_tree_synthesis ""
proc clock_tree_synthesis { args } {
  puts "skip_cts: no clock buffer in sky130_dc_sc_lv, clock_tree_synthesis left out"
}
