* ------------------------------------------------------------------
* loop_standin.spice: behavioural loop for controller smoke runs
* ------------------------------------------------------------------

* Round trip 1.7 ns + 2 * (0.13 ns * coarse + 5.2 ps * fine), on node rt
* at 1 V a nanosecond. up is 1 below 10 ns and is retimed on the falling
* clk edge. The decision read at one update then reflects the code written
* at the update before.

.subckt loop_standin clk g5 g4 g3 g2 g1 g0 f5 f4 f3 f2 f1 f0 up

* Gray to binary
ab4 [g5 g4] b4 xor_fast
ab3 [b4 g3] b3 xor_fast
ab2 [b3 g2] b2 xor_fast
ab1 [b2 g1] b1 xor_fast
ab0 [b1 g0] b0 xor_fast

* codes as levels
acodes [g5 b4 b3 b2 b1 b0 f5 f4 f3 f2 f1 f0]
+      [c5 c4 c3 c2 c1 c0 l5 l4 l3 l2 l1 l0] to_level
bcoarse coarse 0 v = 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
bfine   fine   0 v = 32*v(l5) + 16*v(l4) + 8*v(l3) + 4*v(l2) + 2*v(l1) + v(l0)

* round trip and decision
brt    rt    0 v = 1.7 + 2 * (0.13 * v(coarse) + 0.0052 * v(fine))
bshort short 0 v = v(rt) < 10 ? 1 : 0
ashort [short] [short_d] to_digital
aclkb  clk clkb inv_fast
aretime short_d clkb NULL NULL up NULL retime

.model xor_fast   d_xor      rise_delay=10p fall_delay=10p
.model inv_fast   d_inverter rise_delay=10p fall_delay=10p
.model retime     d_dff      clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model to_level   dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
.model to_digital adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
.ends loop_standin
