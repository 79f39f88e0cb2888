current_design dolquietref_seq

# The sequencer's clock is 100 kHz, at which every path passes by microseconds. It is constrained at 10 ns
# so that the slack stays a check of the netlist and its routing.
create_clock -name clk -period 10 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set asynchronous [get_ports {en pgood}]
set_input_delay {*}$outside -max 2.0 $asynchronous
set_input_delay {*}$outside -min 0.0 $asynchronous
set_output_delay {*}$outside -max 2.0 [get_ports {byp clk_req}]
set_output_delay {*}$outside -min 0.0 [get_ports {byp clk_req}]

# en and pgood are asynchronous to clk and reach the registers only as the reset, whose release the counter
# ignores until the synchroniser's output rises, so they keep a bound of one period and no removal or hold check.
set_max_delay -ignore_clock_latency 10 -from $asynchronous
set_false_path -hold -from $asynchronous
