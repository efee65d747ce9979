* ------------------------------------------------------------------
* noise_dc.cir: leg blocks and detector held after a REF rise
* ------------------------------------------------------------------

* .noise gives wrong results under KLU, so this deck keeps the default
* solver.

* ------------------------------------------------------------------
* Supplies, REF and RET
* ------------------------------------------------------------------

Vdd           vdd         0  {vdd}
Xstrap_vdd    vdd leg_vdd    strap
Xstrap_vss    leg_vss   0    strap

* REF and RET stand high, as after the reference edge that launches the
* MID rise. Each measured node is pinned to pin_level in turn.
Vref          ref         0  {vdd}
Vret          ret         0  {vdd}
Vpin          pin_level   0  {vdd / 2}

* ------------------------------------------------------------------
* Select and fine code
* ------------------------------------------------------------------

* The code register is left out, and DC sources hold its outputs at the
* code, so the state cannot depend on how the latches solve.
Vsel5   coarse_q5 leg_vss {code11 * vdd}
Vsel4   coarse_q4 leg_vss {code10 * vdd}
Vsel3   coarse_q3 leg_vss {code9  * vdd}
Vsel2   coarse_q2 leg_vss {code8  * vdd}
Vsel1   coarse_q1 leg_vss {code7  * vdd}
Vsel0   coarse_q0 leg_vss {code6  * vdd}
Vfine5  fine_q5   leg_vss {code5  * vdd}
Vfine4  fine_q4   leg_vss {code4  * vdd}
Vfine3  fine_q3   leg_vss {code3  * vdd}
Vfine2  fine_q2   leg_vss {code2  * vdd}
Vfine1  fine_q1   leg_vss {code1  * vdd}
Vfine0  fine_q0   leg_vss {code0  * vdd}

* ------------------------------------------------------------------
* Leg blocks, as connected in the leg
* ------------------------------------------------------------------

xrail  leg_vdd vddl leg_vss rail
xinmux ref 0 0 line_in vddl leg_vss inmux
xline  line_in tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51
+ tap50 tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36
+ tap35 tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21
+ tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5
+ tap4 tap3 tap2 tap1 tap0 vddl leg_vss coarse_line
xmux   tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50
+ tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35
+ tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20
+ tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4
+ tap3 tap2 tap1 tap0 coarse_q5 coarse_q4 coarse_q3 coarse_q2 coarse_q1 coarse_q0 mux_out
+ vddl leg_vss tap_mux
xfine  mux_out fine_q5 fine_q4 fine_q3 fine_q2 fine_q1 fine_q0 fine_out vddl leg_vss fine_load
xout   fine_out leg_out vddl leg_vss outbuf

* ------------------------------------------------------------------
* Route, MID load and detector
* ------------------------------------------------------------------

Xmidwire      leg_out mid 0  route
Xmidpin       mid 0          block_pin
Xmidload      mid 0 0 load_out vdd 0  inmux
Xdetector     ref ret up div_clk vdd 0   detector
