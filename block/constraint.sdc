current_design central_block

# in ns; at ss the input delay, schmittinv_1 and the setup of dlxtp_1 must fit
# in the high half of the clock, before the latch closes
set clk_period 10000
set clk_io_pct 0.2

set clk_port [get_ports clk]
create_clock -name clk -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_dc_sc_lv__inv_1 [all_inputs]
set_input_delay [expr $clk_period * $clk_io_pct] -clock clk $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock clk [all_outputs]
set_load 0.005 [all_outputs]
