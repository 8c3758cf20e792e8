# the library has no buffer yet, so repair_design stops with RSZ-0022 and the flow
# has no switch to leave it out; the command is replaced for the resize step
rename repair_design ""
proc repair_design { args } {
  puts "skip_resize: no buffer in sky130_dc_sc_lv, repair_design left out"
}
