set period 2.5

# clocks
# Each event flag clocks its channel's capture registers. The clock gates need no clocks
# of their own: clk passes each gate, the kit's integrated clock gate cell, which carries the
# gating check.
create_clock -name clk -period $period [get_ports clk]
create_clock -name flag_start -period $period [get_ports flag_start]
create_clock -name flag_stop -period $period [get_ports flag_stop]

# drivers and loads inside the macro
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {flag_start flag_stop}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {pd lock_a lock_b therm_start* therm_stop*}]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_output_delay 0.5 -clock clk [all_outputs]

# A flag samples the running counters at any phase, and the stamp logic reads whichever
# counter is not changing, so this capture is asynchronous sampling. Only the delay from
# the counters is bounded, which keeps the bits of one count together at the capture.
set_max_delay 1.0 -ignore_clock_latency -from [get_cells {count_a* count_b*}] -to [get_clocks {flag_start flag_stop}]
set_max_delay $period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {flag_start flag_stop}]

# b's parity goes through a five-input XOR, and only events 8 LSB or more after b's change read
# it, so its capture has 8 LSB more than a's bits.
set_max_delay [expr {1.0 + 8 * $period / 32}] -ignore_clock_latency -from [get_cells count_b*] -to [get_cells {start_b_odd* stop_b_odd*}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {flag_start flag_stop}]

# The captured counts and the thermometer hold until the channel is re-armed, and the stamp
# registers load them two periods or more after the flag, through the two-stage synchroniser.
# The row latches decide within 0.7 ns of the flag, so these paths have two periods less 1 ns.
set_input_delay 0 -clock flag_start [get_ports therm_start*]
set_input_delay 0 -clock flag_stop [get_ports therm_stop*]
set_max_delay [expr {2 * $period - 1.0}] -ignore_clock_latency -from [get_clocks {flag_start flag_stop}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {flag_start flag_stop}] -to [get_clocks clk]

# The code takes the difference two cycles after the stop's stamp, from stamps and a start time
# that the RTL holds still over those two cycles.
set difference_inputs [get_cells {code* start_stamp* start_time*} -filter "ref_name =~ sg13g2_dfr*"]
set difference_outputs [get_cells {code* over* valid*} -filter "ref_name =~ sg13g2_dfr*"]
set_multicycle_path 2 -setup -from $difference_inputs -to $difference_outputs
set_multicycle_path 1 -hold -from $difference_inputs -to $difference_outputs

# pd, lock_a and lock_b are asynchronous, each through its own two-stage synchroniser
set_false_path -from [get_ports {pd lock_a lock_b}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
