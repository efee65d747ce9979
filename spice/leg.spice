* ------------------------------------------------------------------
* leg.spice: one delay leg on its own filtered rail
* ------------------------------------------------------------------

.subckt leg in alt sel code[11] code[10] code[9] code[8] code[7] code[6] code[5] code[4]
+ code[3] code[2] code[1] code[0] strobe search out VDD VSS

* supply
xrail  VDD VDDL VSS rail

* input select
xinmux in alt sel line_in VDDL VSS inmux

* coarse line and tap selector
xline  line_in tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51
+ tap50 tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36
+ tap35 tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21
+ tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5
+ tap4 tap3 tap2 tap1 tap0 VDDL VSS coarse_line
xmux   tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50
+ tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35
+ tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20
+ tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4
+ tap3 tap2 tap1 tap0 coarse_q5 coarse_q4 coarse_q3 coarse_q2 coarse_q1 coarse_q0 mux_out
+ VDDL VSS tap_mux

* code register
* It is clocked by the leg's own fine output, so a new code reaches the
* selector and the fine loads only after an edge has left them.
xreg   code[11] code[10] code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2]
+ code[1] code[0] fine_out strobe search coarse_q5 coarse_q4 coarse_q3 coarse_q2 coarse_q1
+ coarse_q0 fine_q5 fine_q4 fine_q3 fine_q2 fine_q1 fine_q0 VDDL VSS code_reg

* fine section and output driver
xfine  mux_out fine_q5 fine_q4 fine_q3 fine_q2 fine_q1 fine_q0 fine_out VDDL VSS fine_load
xout   fine_out out VDDL VSS outbuf

.ends leg
