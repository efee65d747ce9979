* ------------------------------------------------------------------
* decision_hold.spice: decision latch held for one update
* ------------------------------------------------------------------

.subckt decision_hold up clk clk_ctl marker held VDD VSS

* The gate opens only while REF is low in the reference cycle before
* CLK_CTL rises, the one cycle in which CLK_CTL and the marker are both
* low. Both move on rising REF edges, while clk holds the NOR low, so the
* gate cannot glitch.
* nor3_1: least load on the divider's clock and outputs
Xopen  clk clk_ctl marker VSS VSS VDD VDD open sky130_fd_sc_hd__nor3_1

* A latch, not a flop on the falling REF edge: the detector retimes its
* decision on that same edge, so a flop there would take the sample one
* reference cycle older than the one that the controller reads.
* dlxtp_1: enough for the stub and the input buffer (4.6 fF)
Xlatch up open VSS VSS VDD VDD held sky130_fd_sc_hd__dlxtp_1

.ends decision_hold
