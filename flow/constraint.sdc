# ------------------------------------------------------------------
# constraint.sdc: controller clock, derate and port timing
# ------------------------------------------------------------------

current_design deskew_ctrl

# Clock
create_clock -name clk_ctl -period 20.0 [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Decision input
# The detector retimes the decision at least 1 ns away from every CLK_CTL
# edge, so it can change as late as 1 ns before the edge that captures it
# and no earlier than 1 ns after the one before.
set_input_delay -clock clk_ctl -max 19.0 [get_ports up]
set_input_delay -clock clk_ctl -min  1.0 [get_ports up]

# Standby and reset
# STANDBY and RST_N are asynchronous and pass through synchronisers, so
# every path from them is false. Their input delay only keeps check_setup
# from reporting them as ports without one.
set asynchronous_inputs [get_ports {rst_n standby}]
set_input_delay -clock clk_ctl 0.0 $asynchronous_inputs
set_false_path -from $asynchronous_inputs

# Register port
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_ctl -max 4.0 $host_inputs
set_input_delay -clock clk_ctl -min 0.0 $host_inputs

# Code bus
# The legs' code registers need the code settled 0.5 ns before a loading
# edge and held 0.5 ns after one. In the search both legs load on the
# strobe, which came 2.40 to 2.44 ns after CLK_CTL at the controller pin
# in the search bench with the routed input cells and the kit's extracted
# cells (search.strobe_lag_min_ns at tt_027C_1v80, ss_125C_1v71 and
# ff_n40C_1v89, working tree of 2026-12-22), so a code must settle within
# 1.8 ns of the edge that launches it. In tracking each leg loads on an
# edge of its own tap-mux output, which lies near a REF rising edge. In
# the same runs CLK_CTL reached the pin 0.43, 0.58 and 0.34 ns after the
# REF rise it comes from (search.clk_pin_lag_min_ns). A lead of 0.3 ns is
# taken, the rest being left for ff at 1.95 V, so the code must not change
# until 0.2 ns after CLK_CTL. The next loading edge, 5 ns on, binds less
# than the strobe.
set code_bus [get_ports {coarse_sel[*] fine[*] search}]
set_output_delay -clock clk_ctl -max 18.2 $code_bus
set_output_delay -clock clk_ctl -min -0.2 $code_bus

# Flags and read data
set host_outputs [get_ports {lock lol cal_fail reg_rdata[*]}]
set_output_delay -clock clk_ctl -max 4.0 $host_outputs
set_output_delay -clock clk_ctl -min 0.0 $host_outputs
