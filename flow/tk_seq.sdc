# ------------------------------------------------------------------------------
# tk_seq.sdc   Timing constraints of the sequencer
# ------------------------------------------------------------------------------

current_design tk_seq

set clk_period 10.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Budgets count from the mean clock arrival at the registers once the tree
# is built, and from the clock source before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set inputs [get_ports {rst_n start mode[*] lock raw_row[*] mask_i[*] q[*]}]

set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rdy comes from the array's replica detector with no relation to clk and
# only enters the two-flop synchroniser. Its input delay only gives the timer
# a start, at the clock source so that no tree latency is added. The bound
# replaces the setup check and the hold check is dropped.
set_input_delay 0.0 -clock clk [get_ports rdy]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rdy]
set_false_path -hold -from [get_ports rdy]
