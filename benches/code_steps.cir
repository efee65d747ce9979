* ------------------------------------------------------------------
* code_steps.cir: one leg taking code steps while it runs
* ------------------------------------------------------------------

.option method=trap klu

* ------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------

Vdd           vdd         0  {vdd}
Vleg          leg_supply  0  {vdd}
Xstrap_vdd    leg_supply leg_vdd  strap
Xstrap_vss    leg_vss    0        strap
Vref_source   ref_source  0  pulse(0 {vdd} {ref_delay} 100p 100p {period/2 - 100p} {period})
Xref_buffer   ref_source ref_near vdd 0  outbuf
Xref_route    ref_near ref 0             route

* code lines, sources written by the bench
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
* Leg and MID load
* ------------------------------------------------------------------

* tracking: search and strobe low, the register clocked by the leg
Xleg ref 0 0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ 0 0 leg_out leg_vdd leg_vss leg
Xmid_route    leg_out mid 0 route
Xmid_pin      mid 0 block_pin
Xmid_load     mid 0 0 load_out vdd 0 inmux
