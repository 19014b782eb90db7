# Strobe clock, derates, tester drive and the reset release, common to every block

source /opt/signoff/sdc.tcl

# strobe
# The tester strobes at 10 us. We close at 10 ns to keep a wide margin.
create_clock -name STB -period 10.0 [get_ports STB]
set_clock_uncertainty -setup 0.2 [get_clocks STB]
set_clock_uncertainty -hold 0.05 [get_clocks STB]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# asynchronous reset
# The tester releases RST_N many strobes before START, and the state that reset
# gives is also the idle state, so removal is not timed. The release must still
# reach every register within one period of the closure clock.
set_false_path -hold -from [get_ports RST_N]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RST_N]

# port budgets of the strobe-timed ports, against the tree's mean arrival
proc strobe_budgets {inputs outputs} {
    set outside [at_mean_arrival STB]
    set_input_delay {*}$outside -max 2.0 $inputs
    set_input_delay {*}$outside -min 0.1 $inputs
    set_output_delay {*}$outside -max 2.0 $outputs
    set_output_delay {*}$outside -min 0.0 $outputs
}
