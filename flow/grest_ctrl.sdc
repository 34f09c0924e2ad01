# grest_ctrl: 10 MHz clock, port budgets of a fifth of the period, 5% derate

current_design grest_ctrl

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The inputs (refresh, cmp and the release of rst_n) are budgeted as launched by clk; the
# outputs drive the switch, comparator and trim DAC of the hold cell, 10 fF each
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
set_max_fanout 10 [current_design]

# 5% on cell and net delays: late paths 5% slower, early paths 5% faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05
