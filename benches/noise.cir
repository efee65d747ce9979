* ------------------------------------------------------------------
* noise.cir: one leg and the detector for charge kicks
* ------------------------------------------------------------------

.option method=trap klu

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

Vdd           vdd         0  {vdd}
Xstrap_vdd    vdd leg_vdd    strap
Xstrap_vss    leg_vss   0    strap

* ------------------------------------------------------------------
* Reference and codes
* ------------------------------------------------------------------

* Instance and node names follow the line bench, whose operating point
* gives the starting guess.
Vref_source   ref_source  0  pulse(0 {vdd} {first_edge} 100p 100p {period/2 - 100p} {period})
Xrefbuf       ref_source ref_near vdd 0  outbuf
Xrefwire      ref_near ref 0             route

Vcode11 code_source11 0 {code11 * vdd}
Vcode10 code_source10 0 {code10 * vdd}
Vcode9  code_source9  0 {code9 * vdd}
Vcode8  code_source8  0 {code8 * vdd}
Vcode7  code_source7  0 {code7 * vdd}
Vcode6  code_source6  0 {code6 * vdd}
Vcode5  code_source5  0 {code5 * vdd}
Vcode4  code_source4  0 {code4 * vdd}
Vcode3  code_source3  0 {code3 * vdd}
Vcode2  code_source2  0 {code2 * vdd}
Vcode1  code_source1  0 {code1 * vdd}
Vcode0  code_source0  0 {code0 * vdd}
Xcode11 code_source11 0 0 vdd vdd code11 sky130_fd_sc_hd__buf_2
Xcode10 code_source10 0 0 vdd vdd code10 sky130_fd_sc_hd__buf_2
Xcode9  code_source9  0 0 vdd vdd code9  sky130_fd_sc_hd__buf_2
Xcode8  code_source8  0 0 vdd vdd code8  sky130_fd_sc_hd__buf_2
Xcode7  code_source7  0 0 vdd vdd code7  sky130_fd_sc_hd__buf_2
Xcode6  code_source6  0 0 vdd vdd code6  sky130_fd_sc_hd__buf_2
Xcode5  code_source5  0 0 vdd vdd code5  sky130_fd_sc_hd__buf_2
Xcode4  code_source4  0 0 vdd vdd code4  sky130_fd_sc_hd__buf_2
Xcode3  code_source3  0 0 vdd vdd code3  sky130_fd_sc_hd__buf_2
Xcode2  code_source2  0 0 vdd vdd code2  sky130_fd_sc_hd__buf_2
Xcode1  code_source1  0 0 vdd vdd code1  sky130_fd_sc_hd__buf_2
Xcode0  code_source0  0 0 vdd vdd code0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Leg, route and MID load
* ------------------------------------------------------------------

Xleg ref 0 0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ 0 0 leg_out leg_vdd leg_vss leg
Xmidwire      leg_out mid 0  route
Xmidpin       mid 0          block_pin
Xmidload      mid 0 0 load_out vdd 0  inmux

* ------------------------------------------------------------------
* Receivers and detector
* ------------------------------------------------------------------

* RET is a copy of the reference path with the block pin's load, so it
* rises with REF as it does at lock. Receiver A loads REF as in the
* deskew top.
Xretbuf       ref_source ret_near vdd 0  outbuf
Xretwire      ret_near ret 0             route
Xretpin       ret 0                      block_pin
Xdetector     ref ret up div_clk vdd 0   detector
