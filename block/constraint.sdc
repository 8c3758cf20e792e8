current_design central_block

# ss clock-to-Q of dfxtp_1 is about 1.9 us and its setup about 1.3 us
set clk_period 10000
set clk_io_pct 0.2

set clk_port [get_ports clk]
create_clock -name clk -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_dc_sc_lv__inv_1 [all_inputs]
set_input_delay [expr $clk_period * $clk_io_pct] -clock clk $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock clk [all_outputs]
set_load 0.005 [all_outputs]
