current_design ringwell_ctrl

# CLOCK
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SYNCHRONOUS PORTS
# rst_n is timed like the requests, so its release meets recovery and removal
# at the reset synchroniser.
set requests [get_ports {rst_n en_req rng_req alarm_clear}]
set_input_delay -max [expr {0.3 * $period}] -clock clk $requests
set_input_delay -min 0.5 -clock clk $requests
set_output_delay -max [expr {0.3 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# SENSOR FLAG
# FLAG is asynchronous and reaches only the first synchroniser flop. A max delay
# that ignores the clock tree bounds that wire, and its hold check is dropped.
set_input_delay 0.0 -clock clk [get_ports flag]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports flag]
set_false_path -hold -from [get_ports flag]
