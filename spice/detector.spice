* ------------------------------------------------------------------
* detector.spice: receivers A and B with the phase detector
* ------------------------------------------------------------------

.subckt detector ref ret up div_clk VDD VSS

* receivers
Xrx_a       ref ref_rx VDD VSS rx
Xrx_b       ret ret_rx VDD VSS rx

* divider clock and its dummy on receiver B
Xclkbuf_a   ref_rx VSS VSS VDD VDD div_clk   sky130_fd_sc_hd__clkbuf_2
Xclkbuf_b   ret_rx VSS VSS VDD VDD dummy_clk sky130_fd_sc_hd__clkbuf_2

* The detector's clock pin loads 4.6 fF more than its data pin, so an
* inv_2 input on receiver B evens the two receivers' edges.
Xbbpd       ret_rx ref_rx up VDD VSS bbpd
Xload_match ret_rx VSS VSS VDD VDD load_match_out sky130_fd_sc_hd__inv_2

.ends detector
