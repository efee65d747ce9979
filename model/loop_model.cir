* klasyncline behavioural loop, first cut

* ------------------------------------------------------------------
* loop_model.cir: behavioural deskew loop with the RTL controller
* ------------------------------------------------------------------

* Run from the project root after `make rtl`. Leg delays are the first-cut
* estimates of the architecture at the typical corner (0.85 ns at code 0,
* 130 ps a coarse step, a fine range of 2.5 coarse steps), not yet fitted
* to the line bench.

.param period       = 5n
.param leg_min      = 0.85n
.param coarse_step  = 130p
.param fine_lsb     = {2.5 * 130p / 63}
.param marker_delay = 0.35n
.param delay_span   = 12n

* ------------------------------------------------------------------
* Digital primitives
* ------------------------------------------------------------------

.model to_digital   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model to_analog    dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=10p t_fall=10p)
.model flop         d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model inverter     d_inverter(rise_delay=1p fall_delay=1p)
.model marker_delay d_buffer(rise_delay={marker_delay} fall_delay={marker_delay})
.model controller   d_cosim simulation="ivlng" sim_args=["build/rtl/deskew_ctrl_cosim.vvp"]

* ------------------------------------------------------------------
* Reference and divider
* ------------------------------------------------------------------

Vref ref 0 pulse(0 1 1n 50p 50p {period/2 - 50p} {period})
Aref [ref] [dref] to_digital
Aref_n dref dref_n inverter

* Johnson counter: clk_ctl = q1, marker = q2 one reference cycle later
Aq1 dq2_n dref NULL NULL dq1 dq1_n flop
Aq2 dq1 dref NULL NULL dq2 dq2_n flop
Amarker dq2 dmarker marker_delay

* ------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------

* The controller reads its clock and decision through analog nodes, as on
* the transistor loop. Events from digital primitives straight into d_cosim
* arrive at the co-simulator's own time and are dropped as past events.
Aclk_ctl [dq1 dup] [clk_ctl up] to_analog
Vrst rst 0 pwl(0 0 40n 0 40.1n 1)
Vlow low 0 0
Ainputs [rst low clk_ctl up low low low low low low low low low low low low]
+ [drst dstandby dclk dup_in dwe da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] to_digital
Actrl [drst dstandby dup_in dclk dwe da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ [dg5 dg4 dg3 dg2 dg1 dg0 df5 df4 df3 df2 df1 df0 dsearch dlock dlol dfail
+  dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] controller

* code registers load on the falling reference edge, away from the
* rising edges that the legs carry near lock
Areg_g5 dg5 dref_n NULL NULL qg5 NULL flop
Areg_g4 dg4 dref_n NULL NULL qg4 NULL flop
Areg_g3 dg3 dref_n NULL NULL qg3 NULL flop
Areg_g2 dg2 dref_n NULL NULL qg2 NULL flop
Areg_g1 dg1 dref_n NULL NULL qg1 NULL flop
Areg_g0 dg0 dref_n NULL NULL qg0 NULL flop
Areg_f5 df5 dref_n NULL NULL qf5 NULL flop
Areg_f4 df4 dref_n NULL NULL qf4 NULL flop
Areg_f3 df3 dref_n NULL NULL qf3 NULL flop
Areg_f2 df2 dref_n NULL NULL qf2 NULL flop
Areg_f1 df1 dref_n NULL NULL qf1 NULL flop
Areg_f0 df0 dref_n NULL NULL qf0 NULL flop
Acode [qg5 qg4 qg3 qg2 qg1 qg0 qf5 qf4 qf3 qf2 qf1 qf0 dsearch dmarker dlock dfail]
+ [g5 g4 g3 g2 g1 g0 f5 f4 f3 f2 f1 f0 search marker lock cal_fail] to_analog

* ------------------------------------------------------------------
* Legs
* ------------------------------------------------------------------

* Gray to binary, one bit at a time (a + b - 2ab is exclusive or on 0 and 1)
Bc5 c5 0 V = v(g5)
Bc4 c4 0 V = v(c5) + v(g4) - 2 * v(c5) * v(g4)
Bc3 c3 0 V = v(c4) + v(g3) - 2 * v(c4) * v(g3)
Bc2 c2 0 V = v(c3) + v(g2) - 2 * v(c3) * v(g2)
Bc1 c1 0 V = v(c2) + v(g1) - 2 * v(c2) * v(g1)
Bc0 c0 0 V = v(c1) + v(g0) - 2 * v(c1) * v(g0)
Bcoarse coarse 0 V = 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
Bfine fine 0 V = 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)
Bcontrol control 0 V = (leg_min + coarse_step * v(coarse) + fine_lsb * v(fine)) / delay_span

Bmux leg_in 0 V = v(search) > 0.5 ? v(marker) : v(ref)
Aforward leg_in mid control leg
Areturn mid ret control leg
.model leg delay(delay=5n buffer_size=16384 has_delay_cnt=true delmin=0 delmax={delay_span})
Rmid mid 0 1k
Rret ret 0 1k

* ------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------

Aret [ret] [dret] to_digital
Asample dret dref NULL NULL dsample NULL flop
Aretime dsample dref_n NULL NULL dup NULL flop

.control
set num_threads=1
tran 10p 3.2u 0 10p
meas tran lock_rise when v(lock)=0.5 rise=1
meas tran lock_end find v(lock) at=3.19u
let locked = lock_end gt 0.5
let lock_time_us = (lock_rise - 40.1n) * 1e6
print locked lock_time_us
meas tran final_coarse find v(coarse) at=3.19u
meas tran final_fine find v(fine) at=3.19u
meas tran search_end when v(search)=0.5 fall=1
.endc
.end
