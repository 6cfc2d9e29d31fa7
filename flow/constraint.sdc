source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# range_req (a pad or another domain) and the release of rst_n have no fixed phase to clk, so
# their input delay only gives the paths a clock
set_input_delay 0 {*}$outside [get_ports {range_req rst_n}]
# their wires to the first synchroniser flop and to the reset pins keep a short bound
set_max_delay 5 -ignore_clock_latency -from [get_ports {range_req rst_n}]
# no hold or removal check on edges that are asynchronous by nature
set_false_path -hold -from [get_ports {range_req rst_n}]

# rng drives the channel's range pin and settling the host, both far slower than the clock
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
