current_design autoscip_ctrl

set clk_period 72.338
set io_max_share 0.2
set io_min_share 0.05

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
# Every output drives one kit inverter ahead of a level shifter.
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max [expr {$clk_period * $io_max_share}] $inputs
set_input_delay -clock clk -min [expr {$clk_period * $io_min_share}] $inputs
set_output_delay -clock clk -max [expr {$clk_period * $io_max_share}] [all_outputs]
set_output_delay -clock clk -min [expr {$clk_period * $io_min_share}] [all_outputs]
