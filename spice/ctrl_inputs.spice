* ------------------------------------------------------------------
* ctrl_inputs.spice: the controller's input cells and their wires
* ------------------------------------------------------------------

.subckt ctrl_inputs clk_ctl up clk_ctl_in up_in VDD VSS

* clock tree root, as routed (7.4 fF on CLK_CTL)
Xstub_clk clk_ctl clk_ctl_far VSS stub
Xroot_clk clk_ctl_far VSS VSS VDD VDD clk_ctl_in sky130_fd_sc_hd__clkbuf_16

* decision input buffer, as routed (4.6 fF on up)
Xstub_up up up_far VSS stub
Xinput_up up_far VSS VSS VDD VDD up_in sky130_fd_sc_hd__buf_6

.ends ctrl_inputs
