current_design kalmod_logic

# CLOCK
set clk_period 38.462
create_clock -name clk_cal -period $clk_period [get_ports clk_cal]
set_clock_uncertainty -setup 0.2 [get_clocks clk_cal]
set_clock_uncertainty -hold 0.05 [get_clocks clk_cal]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BOARD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT DELAYS
# The comparator answers a strobe within a few ns, and the other inputs come from the
# user's logic on clk_cal, so 30 % of the period is left outside at each side.
set inputs [get_ports {cal_start comp pole[*]}]
set_input_delay -max [expr 0.3 * $clk_period] -clock clk_cal $inputs
set_input_delay -min 0.0 -clock clk_cal $inputs
set_output_delay -max [expr 0.3 * $clk_period] -clock clk_cal [all_outputs]
set_output_delay -min 0.0 -clock clk_cal [all_outputs]

# RESET
# rst_n is released through the two-flop synchroniser, so its removal check is dropped and
# only the recovery bound is kept.
set_input_delay -max [expr 0.3 * $clk_period] -clock clk_cal [get_ports rst_n]
set_input_delay -min 0.0 -clock clk_cal [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
