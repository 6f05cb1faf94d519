current_design fukat_wake

# CLOCK
create_clock -name strobe -period 1000 [get_ports strobe]
set_clock_uncertainty -setup 0.2 [get_clocks strobe]
set_clock_uncertainty -hold 0.05 [get_clocks strobe]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# A tenth of the strobe period is left for the headers and the far end.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival strobe]
set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The host changes autotrim, trim and cal within a tenth of the period after a rising edge. dout
# is valid 20 ns after the rising edge and is sampled on the falling edge.
set host [get_ports {autotrim trim[*] cal}]
set_input_delay {*}$outside -max 100 $host
set_input_delay {*}$outside -min 0 $host
set_input_delay {*}$outside -max 20 [get_ports dout]
set_input_delay {*}$outside -min 0 [get_ports dout]

# en clears every flop at once and its release is caught by the two-flop synchroniser, so it has
# no arrival against strobe. The clear's spread to the flops is bounded instead, and removal is not checked.
set_input_delay {*}$outside 0 [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
# en also pulls code and fine low through one gate each, so that the pins read 0 in power-down.
# Nothing times them against strobe there, and the output budget does not apply.
set_false_path -from [get_ports en] -to [get_ports {code[*] fine}]
