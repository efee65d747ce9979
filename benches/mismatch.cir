* ------------------------------------------------------------------
* mismatch.cir: both legs side by side on one reference
* ------------------------------------------------------------------

.option method=trap klu

* ------------------------------------------------------------------
* Supply, reference and codes
* ------------------------------------------------------------------

Vdd           vdd         0  {vdd}
Vref_source   ref_source  0  pulse(0 {vdd} {first_edge} 100p 100p {period/2 - 100p} {period})
Xref_buffer   ref_source ref_drive vdd 0  outbuf
Xref_route    ref_drive ref 0             route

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
* Legs, routes and loads
* ------------------------------------------------------------------

* Both legs take the same reference edge, so the slow settling of their
* rails moves both delays alike and drops out of the difference.
Xstrap_vdd_fwd vdd vdd_fwd strap
Xstrap_vss_fwd 0   vss_fwd strap
Xstrap_vdd_ret vdd vdd_ret strap
Xstrap_vss_ret 0   vss_ret strap

Xfwd ref 0 0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ 0 0 fwd_out vdd_fwd vss_fwd leg
Xroute_fwd    fwd_out mid 0 route
Xmid_pin      mid 0 block_pin
Xmid_load     mid 0 0 mid_load_out vdd 0 inmux

Xret ref 0 0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ 0 0 ret_out vdd_ret vss_ret leg
Xroute_ret    ret_out ret 0 route
Xret_pin      ret 0 block_pin

* receiver A on REF and receiver B on RET, as in the deskew top
Xdetector     ref ret up div_clk vdd 0 detector
