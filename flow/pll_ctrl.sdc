current_design pll_ctrl

source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk -period 16.0 [get_ports clk]

# the oscillator reaches 4.698 GHz at ff in band 0, which is 146.8 MHz after the divide by 32,
# so 150 MHz is timed
create_clock -name clk_fb -period 6.66 [get_ports clk_fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load inside the IP
set async_inputs [get_ports {rst_n dc_hi_i dc_hi_q dc_hi_ib dc_hi_qb quad_hi}]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]

# port budgets from the mean register clock arrival once the tree is built
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 $register_inputs
set_input_delay {*}$outside -min 0.5 $register_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# the reset and the sensor decisions are asynchronous and each lands on a two-flop
# synchroniser; the zero delay only gives them a launch for the bound below
set_input_delay {*}$outside 0.0 $async_inputs

# asynchronous inputs keep a setup bound and lose their hold check
set_max_delay 4.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# every clk to clk_fb path is a crossing into a two-flop synchroniser (heartbeat, Gray count,
# watchdog flag) or the watchdog flag's gating of locked and ready; one clk_fb period bounds the
# skew across the Gray bits, and the hold checks are void between unrelated clocks
set_max_delay 6.66 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks clk_fb]
set_max_delay 6.66 -ignore_clock_latency -from [get_clocks clk_fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks clk_fb]
set_false_path -hold -from [get_clocks clk_fb] -to [get_clocks clk]
