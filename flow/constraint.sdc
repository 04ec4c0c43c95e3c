# ------------------------------------------------------------------
# constraint.sdc  clock, ports and derates of ashslope_ctrl
# ------------------------------------------------------------------
current_design ashslope_ctrl

# Clock
# The platform takes abc's target period from a line that sets clk_period.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# Drivers and loads
set trips [get_ports {start_trip cal_trip column_trip[*]}]
set reset [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $reset $trips]
set_load 0.01 [all_outputs]

# Port budgets
# The DAC code and the enables feed the analog block's level shifters; every output keeps 4 ns of the period outside.
set_input_delay  -clock clk -max 4.0 $reset
set_input_delay  -clock clk -min 0.0 $reset
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Comparator trips
# The trips are asynchronous to the clock and land only on the first stage of a two-flop synchroniser (trip_meta,
# and fall on the falling edge), so no path from these ports is timed. The half-period path from fall to
# fall_meta stays timed.
set_input_delay -clock clk 0.0 $trips
set_false_path -from $trips
