# ==============================================================================
# trimreg.sdc  constraints of trimreg on the always-on clock
# ==============================================================================
set clk_period 30517.578

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set data_inputs [get_ports {wr wdata[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers, which is the
# clock port before the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 2.0 $data_inputs
set_input_delay  {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ------------------------------------------------------------------------------
# Asynchronous reset
# ------------------------------------------------------------------------------
# rst_n asserts at any time and is released through the two-flop synchroniser,
# so its paths keep a length bound and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Asynchronous ticks
# ------------------------------------------------------------------------------
# The ticks come from the timers of each reference's assist with no relation to
# clk and enter a two-flop synchroniser each, so they get the same bound as rst_n.
set ticks [get_ports {tick tick_tap tick_syn tick_tap_syn}]

set_max_delay 5.0 -ignore_clock_latency -from $ticks
set_false_path -hold -from $ticks
