current_design trim_logic

# CLOCK
create_clock -name clk -period 20 [get_ports clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# TIMING DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DELAYS
# Port delays count from the mean clock arrival at the registers once the tree
# is built, and from the clock port before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set tester_inputs [get_ports {rst_n trim ovr_en ovr_code[*]}]
set_input_delay {*}$outside -max 4 $tester_inputs
set_input_delay {*}$outside -min 0 $tester_inputs

set tester_outputs [get_ports {code[*] done dac_code[*]}]
set_output_delay {*}$outside -max 4 $tester_outputs
set_output_delay {*}$outside -min 0 $tester_outputs

# REP_EN drives the replica switches and the GAIN_LO latch in the top cell
set_output_delay {*}$outside -max 4 [get_ports rep_en]
set_output_delay {*}$outside -min 0 [get_ports rep_en]

# cmp is captured on the falling edge 3.5 clocks after the trial code changes,
# and the analog loop uses 63 ns of those 70 ns, so it settles 13 ns after the
# previous falling edge at the latest. The capture flop then feeds the search
# on the next rising edge, a half-cycle path that stays timed.
set_input_delay {*}$outside -clock_fall -max 13 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]
