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
# The decision is latched once an update, in the REF low time before the
# CLK_CTL rise that reads it, and holds until the same time one update
# later. At the controller pin UP changed 1.950 to 2.251 ns before CLK_CTL
# and then held for 17.752 ns or more (search.up_lead_min_ns and
# up_still_min_ns at ss_125C_1v71, tt_027C_1v80 and ff_n40C_1v89). In the
# relock UP changed 1.847 to 2.249 ns before CLK_CTL and held for
# 17.805 ns or more (loop bench waveforms at the same corners, UP and
# CLK_CTL at the divider side of their stubs), both working tree of
# 2026-12-23. The latch passes either its data or its gate, whichever
# comes last, so the setup side takes a lead of 1.7 ns.
set_input_delay -clock clk_ctl -max 18.3 [get_ports up]
set_input_delay -clock clk_ctl -min 17.3 [get_ports up]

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
# strobe, which came 3.03, 3.21 and 3.41 ns after CLK_CTL at the controller
# pin at ff_n40C_1v89, tt_027C_1v80 and ss_125C_1v71 in the search bench
# (search.strobe_lag_min_ns, working tree of 2026-12-23), so a code must
# settle within 2.5 ns of the edge that launches it. In tracking each leg
# loads on an edge of its own tap-mux output, which lies near a REF rising
# edge. In the same runs CLK_CTL reached the pin 0.35, 0.45 and 0.60 ns
# after the REF rise it comes from (search.clk_pin_lag_min_ns). A lead of
# 0.3 ns is taken, the rest being left for ff at 1.95 V, so the code must
# not change until 0.2 ns after CLK_CTL. The next loading edge, 5 ns on,
# binds less than the strobe.
set code_bus [get_ports {coarse_sel[*] fine[*] search}]
set_output_delay -clock clk_ctl -max 17.5 $code_bus
set_output_delay -clock clk_ctl -min -0.2 $code_bus

# Flags and read data
set host_outputs [get_ports {lock lol cal_fail reg_rdata[*]}]
set_output_delay -clock clk_ctl -max 4.0 $host_outputs
set_output_delay -clock clk_ctl -min 0.0 $host_outputs
