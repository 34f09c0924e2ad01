# grest_array: 10 MHz clock, port budgets of a fifth of the period, 5% derate

current_design grest_array

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Each cell output crosses the array to its hold cell. Tiled 8 by 8 at 270 by 120 um, the farthest
# cell lies about 2 mm of met2 and met3 away, so we load them with 0.3 pF. dac_code and ready stop
# at the shared DAC and the host logic beside the array, 50 fF each.
set_load 0.3 [get_ports {sample[*] strobe[*] swap[*] enable[*] trim[*]}]
set_load 0.05 [get_ports {dac_code[*] ready}]
set_max_fanout 10 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
