* ------------------------------------------------------------------
* deskew.spice: deskew top with both legs and the detector
* ------------------------------------------------------------------

.subckt deskew ref mid clk_ctl up search
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ VDD VSS

* ------------------------------------------------------------------
* Supply feed
* ------------------------------------------------------------------

* Both legs are fed from the star point (VDD, VSS) at the control block through
* equal straps, so a supply difference at the block cannot split the legs.
Xstrap_vdd_fwd VDD vdd_fwd strap
Xstrap_vss_fwd VSS vss_fwd strap
Xstrap_vdd_ret VDD vdd_ret strap
Xstrap_vss_ret VSS vss_ret strap

* ------------------------------------------------------------------
* Code buffers
* ------------------------------------------------------------------

* forward leg, local
Xbuf_fwd11 code11 VSS VSS VDD VDD fcode11 sky130_fd_sc_hd__buf_2
Xbuf_fwd10 code10 VSS VSS VDD VDD fcode10 sky130_fd_sc_hd__buf_2
Xbuf_fwd9 code9 VSS VSS VDD VDD fcode9 sky130_fd_sc_hd__buf_2
Xbuf_fwd8 code8 VSS VSS VDD VDD fcode8 sky130_fd_sc_hd__buf_2
Xbuf_fwd7 code7 VSS VSS VDD VDD fcode7 sky130_fd_sc_hd__buf_2
Xbuf_fwd6 code6 VSS VSS VDD VDD fcode6 sky130_fd_sc_hd__buf_2
Xbuf_fwd5 code5 VSS VSS VDD VDD fcode5 sky130_fd_sc_hd__buf_2
Xbuf_fwd4 code4 VSS VSS VDD VDD fcode4 sky130_fd_sc_hd__buf_2
Xbuf_fwd3 code3 VSS VSS VDD VDD fcode3 sky130_fd_sc_hd__buf_2
Xbuf_fwd2 code2 VSS VSS VDD VDD fcode2 sky130_fd_sc_hd__buf_2
Xbuf_fwd1 code1 VSS VSS VDD VDD fcode1 sky130_fd_sc_hd__buf_2
Xbuf_fwd0 code0 VSS VSS VDD VDD fcode0 sky130_fd_sc_hd__buf_2
Xbuf_fwds search VSS VSS VDD VDD fsearch sky130_fd_sc_hd__buf_2
Xbuf_fwd_strobe strobe VSS VSS VDD VDD fstrobe sky130_fd_sc_hd__buf_2

* return leg, over 1 mm each
* buf_8: through a buf_2 (1.1 ns into the route at ss) the return leg's
* register settled only 0.44 ns before the marker launch, which left the
* strobe no room to come later
Xbuf_ret11 code11 VSS VSS VDD VDD rcode_near11 sky130_fd_sc_hd__buf_8
Xwire_ret11 rcode_near11 rcode11 VSS route
Xbuf_ret10 code10 VSS VSS VDD VDD rcode_near10 sky130_fd_sc_hd__buf_8
Xwire_ret10 rcode_near10 rcode10 VSS route
Xbuf_ret9 code9 VSS VSS VDD VDD rcode_near9 sky130_fd_sc_hd__buf_8
Xwire_ret9 rcode_near9 rcode9 VSS route
Xbuf_ret8 code8 VSS VSS VDD VDD rcode_near8 sky130_fd_sc_hd__buf_8
Xwire_ret8 rcode_near8 rcode8 VSS route
Xbuf_ret7 code7 VSS VSS VDD VDD rcode_near7 sky130_fd_sc_hd__buf_8
Xwire_ret7 rcode_near7 rcode7 VSS route
Xbuf_ret6 code6 VSS VSS VDD VDD rcode_near6 sky130_fd_sc_hd__buf_8
Xwire_ret6 rcode_near6 rcode6 VSS route
Xbuf_ret5 code5 VSS VSS VDD VDD rcode_near5 sky130_fd_sc_hd__buf_8
Xwire_ret5 rcode_near5 rcode5 VSS route
Xbuf_ret4 code4 VSS VSS VDD VDD rcode_near4 sky130_fd_sc_hd__buf_8
Xwire_ret4 rcode_near4 rcode4 VSS route
Xbuf_ret3 code3 VSS VSS VDD VDD rcode_near3 sky130_fd_sc_hd__buf_8
Xwire_ret3 rcode_near3 rcode3 VSS route
Xbuf_ret2 code2 VSS VSS VDD VDD rcode_near2 sky130_fd_sc_hd__buf_8
Xwire_ret2 rcode_near2 rcode2 VSS route
Xbuf_ret1 code1 VSS VSS VDD VDD rcode_near1 sky130_fd_sc_hd__buf_8
Xwire_ret1 rcode_near1 rcode1 VSS route
Xbuf_ret0 code0 VSS VSS VDD VDD rcode_near0 sky130_fd_sc_hd__buf_8
Xwire_ret0 rcode_near0 rcode0 VSS route
Xbuf_rets search VSS VSS VDD VDD rsearch_near sky130_fd_sc_hd__buf_8
Xwire_rets rsearch_near rsearch VSS route
Xbuf_ret_strobe strobe VSS VSS VDD VDD rstrobe_near sky130_fd_sc_hd__buf_8
Xwire_strobe rstrobe_near rstrobe VSS route

* ------------------------------------------------------------------
* Legs and routes
* ------------------------------------------------------------------

Xfwd ref marker_gated fsearch
+ fcode11 fcode10 fcode9 fcode8 fcode7 fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0
+ fstrobe fsearch fwd_out vdd_fwd vss_fwd leg
Xroute_fwd fwd_out mid VSS route

* return input b held low and selected off, as on the forward leg after the search
Xret mid vss_ret vss_ret
+ rcode11 rcode10 rcode9 rcode8 rcode7 rcode6 rcode5 rcode4 rcode3 rcode2 rcode1 rcode0
+ rstrobe rsearch ret_out vdd_ret vss_ret leg
Xroute_ret ret_out ret VSS route

* dummy of the block's clock pin
Xret_load ret VSS block_pin

* ------------------------------------------------------------------
* Detector, divider and decision hold
* ------------------------------------------------------------------

Xdetector ref ret decision div_clk VDD VSS detector
Xdiv4 div_clk clk_ctl marker strobe VDD VSS div4
Xhold decision div_clk clk_ctl marker up VDD VSS decision_hold

* marker held low once the search ends
Xmarker_gate marker search VSS VSS VDD VDD marker_gated sky130_fd_sc_hd__and2_1

.ends deskew
