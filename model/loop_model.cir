* klasyncline behavioural deskew loop

* ------------------------------------------------------------------
* loop_model.cir: behavioural deskew loop with the RTL controller
* ------------------------------------------------------------------

* The corner's tables, detector offset, divider timing, preset and run
* length are in loop_corner.inc beside this deck. Paths in it and the waveform table
* written below are relative to the folder that ngspice runs in.
.include loop_corner.inc

.param period     = 5n
.param edge       = 100p
.param first_edge = 1n
.param load_phase = 1.75

.csparam run_length    = {run_length}

* ------------------------------------------------------------------
* Waveforms
* ------------------------------------------------------------------

* Clock of unit swing whose 50% rise is at x = 0 and 50% fall at x = high
.func wrap(x, span) {x - span * floor(x / span)}
.func clock(x, span, high) {max(0, min(1, min(wrap(x + edge/2, span), high + edge - wrap(x + edge/2, span)) / edge))}

.func reference(x) {clock(x - first_edge, period, period/2)}
.func marker(x)    {clock(x - first_edge - marker_phase*period - marker_delay, 4*period, 2*period)}

Vref ref 0 pulse(0 1 {first_edge - edge/2} {edge} {edge} {period/2 - edge} {period})

* ------------------------------------------------------------------
* Digital primitives
* ------------------------------------------------------------------

.model to_digital  adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model ret_sense   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=0.1p fall_delay=0.1p)
.model to_analog   dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=10p t_fall=10p)
.model flop        d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model inverter    d_inverter(rise_delay=10p fall_delay=10p)
.model gate        d_and(rise_delay=10p fall_delay=10p)
.model clk_ctl_out d_buffer(rise_delay={clk_ctl_delay} fall_delay={clk_ctl_delay})
.model stimulus    d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=10p fall_delay=10p)
.model latch       d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)

Aref [ref] [dref] to_digital
Aref_n dref dref_n inverter

* ------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------

* Johnson counter: clk_ctl rises on the first reference edge and every
* fourth after it. The marker is the function above, launched
* marker_phase edges later with the measured delay.
Aq1 dq2_n dref NULL NULL dq1 dq1_n flop
Aq2 dq1 dref NULL NULL dq2 dq2_n flop
Aclk_ctl dq1 dclk_ctl clk_ctl_out
Bmarker marker 0 V = marker(time)

* ------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------

* RET is sampled offset after each reference edge and retimed on the
* falling edge. The sampling clock is a source of its own so that a
* time point falls exactly on each sampling instant, and RET is bridged
* with the shorter delay so that its level at that point is the one
* sampled.
Vsample sample 0 pulse(0 1 {first_edge + offset - 1p} 1p 1p {period/2} {period})
Asample_clock [sample] [dsample_clock] to_digital
Aret [ret] [dret] ret_sense
Asample dret dsample_clock NULL NULL dsample NULL flop
Aretime dsample dref_n NULL NULL dup NULL flop

* The decision latch is open while REF is low in the cycle before clk_ctl
* rises, when both counter flops are low, and holds for the update.
Ahold_open [dref_n dq1_n dq2_n] dhold_open gate
Ahold dup dhold_open NULL NULL dup_held NULL latch

* ------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------

* The controller reads its clock and decision through analog nodes, as on
* the transistor loop. Events from digital primitives straight into d_cosim
* arrive at the co-simulator's own time and are dropped as past events.
Aanalog_in [dclk_ctl dup_held dwrite] [clk_ctl up we] to_analog
Vrst rst 0 pwl(0 0 {reset_release} 0 {reset_release + 0.1n} 1)
Vlow low 0 0
Vhigh high 0 1
Ainputs [rst low clk_ctl up we addr2 low low low low low low low high low high]
+ [drst dstandby dclk dup_in dwe da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] to_digital
Actrl [drst dstandby dup_in dclk dwe da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ [dg5 dg4 dg3 dg2 dg1 dg0 df5 df4 df3 df2 df1 df0 dsearch dlock dlol dfail
+  dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] controller

* Register port: CARRY (address 4) is read throughout. In a relock, CTRL
* (address 0) is written with enable and gear set and standby clear, on
* the second controller edge after count_start, as on the transistor loop.
Vcount count 0 pwl(0 0 {count_start} 0 {count_start + 0.1n} 1)
Acount [count] [dcount] to_digital
Astage1 dcount dclk NULL NULL dstage1 dstage1_n stimulus
Astage2 dstage1 dclk NULL NULL dstage2 dstage2_n stimulus
Awrite [dstage1 dstage2_n] dwrite gate
Aaddress dwrite daddr2 inverter
Aaddress_out [daddr2] [addr2] to_analog

* CARRY's bit 7 flags an estimated value and is left out of the count.
Bcarry carry 0 V = 32*v(r5) + 16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0)
Astatus [dsearch dlock dlol dfail dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0]
+ [search lock lol cal_fail r7 r6 r5 r4 r3 r2 r1 r0] to_analog

* ------------------------------------------------------------------
* Code registers
* ------------------------------------------------------------------

* Both legs load a new code load_phase periods after the controller edge
* that wrote it. On transistors each leg loads on its own output edge in
* the next reference cycle, so the first midpoint edge with the new code
* is two reference edges after the controller edge.
Vload load 0 pulse(0 1 {first_edge + load_phase*period} 10p 10p {2*period} {4*period})
Aload [load] [dload] to_digital
Areg_g5 dg5 dload NULL NULL qg5 NULL flop
Areg_g4 dg4 dload NULL NULL qg4 NULL flop
Areg_g3 dg3 dload NULL NULL qg3 NULL flop
Areg_g2 dg2 dload NULL NULL qg2 NULL flop
Areg_g1 dg1 dload NULL NULL qg1 NULL flop
Areg_g0 dg0 dload NULL NULL qg0 NULL flop
Areg_f5 df5 dload NULL NULL qf5 NULL flop
Areg_f4 df4 dload NULL NULL qf4 NULL flop
Areg_f3 df3 dload NULL NULL qf3 NULL flop
Areg_f2 df2 dload NULL NULL qf2 NULL flop
Areg_f1 df1 dload NULL NULL qf1 NULL flop
Areg_f0 df0 dload NULL NULL qf0 NULL flop
Acode [qg5 qg4 qg3 qg2 qg1 qg0 qf5 qf4 qf3 qf2 qf1 qf0]
+ [g5 g4 g3 g2 g1 g0 f5 f4 f3 f2 f1 f0] to_analog

* Gray to binary, one bit at a time (a + b - 2ab is exclusive or on 0 and 1)
Bc5 c5 0 V = v(g5)
Bc4 c4 0 V = v(c5) + v(g4) - 2 * v(c5) * v(g4)
Bc3 c3 0 V = v(c4) + v(g3) - 2 * v(c4) * v(g3)
Bc2 c2 0 V = v(c3) + v(g2) - 2 * v(c3) * v(g2)
Bc1 c1 0 V = v(c2) + v(g1) - 2 * v(c2) * v(g1)
Bc0 c0 0 V = v(c1) + v(g0) - 2 * v(c1) * v(g0)
Bcoarse coarse 0 V = 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
Bfine   fine   0 V = 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)

* ------------------------------------------------------------------
* Legs
* ------------------------------------------------------------------

* Leg delay in ns from the measured tables. Both legs take the same code,
* so the return is the leg input delayed twice. A code change acts on
* the output from the moment it loads, as a load in mid-cycle does.
* The legs are functions of time rather than XSPICE delay elements,
* because the delay element rounds its delay to the transient step and
* holds its input between samples, which at a 10 ps step is over a fine
* step of error.
Bdelay delay 0 V = coarse_delay(v(coarse)) + fine_delay(v(fine))
Bmid mid 0 V = v(search) > 0.5 ? marker(time - v(delay)*1n) : reference(time - v(delay)*1n)
Bret ret 0 V = v(search) > 0.5 ? marker(time - 2*v(delay)*1n) : reference(time - 2*v(delay)*1n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(mid) v(ret) v(marker) v(clk_ctl) v(up) v(lock) v(search) v(coarse) v(fine) v(carry)
tran 10p $&run_length 0 20p
wrdata loop_model.txt v(ref) v(mid) v(ret) v(marker) v(clk_ctl) v(up) v(lock) v(search) v(coarse) v(fine) v(carry)
.endc
.end
