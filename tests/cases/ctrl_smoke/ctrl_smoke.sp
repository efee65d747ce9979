* ------------------------------------------------------------------
* ctrl_smoke.sp: controller from reset to lock on a stand-in loop
* ------------------------------------------------------------------

* Runs from the repository root after `make rtl`, because d_cosim opens
* the image by a path relative to the working folder.

.option method=trap
.include loop_standin.spice

* stimulus
vclk  clk_a  0 pulse(0 1.8 10n 50p 50p 9.95n 20n)
vrst  rst_a  0 pwl(0 0 25n 0 25.1n 1.8)
vhigh high_a 0 1.8
vlow  low_a  0 0

ain [rst_a low_a clk_a low_a low_a low_a high_a]
+   [rst_n standby clk reg_we a2 a1 a0] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* controller, reading STATUS
actrl [rst_n standby up clk reg_we a2 a1 a0 a2 a2 a2 a2 a2 a2 a2 a2]
+     [g5 g4 g3 g2 g1 g0 f5 f4 f3 f2 f1 f0 search lock lol cal_fail
+      r7 r6 r5 r4 r3 r2 r1 r0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/deskew_ctrl_cosim.vvp"]

xloop clk g5 g4 g3 g2 g1 g0 f5 f4 f3 f2 f1 f0 up loop_standin

* observation
aflags [search lock lol cal_fail r6 r5 r4]
+      [search_v lock_v lol_v cal_fail_v s2 s1 s0] to_level
.model to_level dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bstate state 0 v = 4*v(s2) + 2*v(s1) + v(s0)
bcode  code  0 v = 25*v(xloop.coarse) + v(xloop.fine)

.control
set num_threads=1
tran 0.1n 2u

* Every figure starts invalid, because a failed meas keeps its old value.
let t_search = -1
let t_fine = -1
let t_calibrate = -1
let t_track = -1
let t_lock = -1
let coarse_search = -1
let code_low = -1
let code_high = 99999
meas tran t_search when v(search_v)=0.5 fall=1
let t_after = t_search + 5n
meas tran coarse_search find v(xloop.coarse) at=$&t_after
* states run 1, 2, 3, then 6 (calibrate) and 4 (track)
meas tran t_fine      when v(state)=2.5 rise=1
meas tran t_calibrate when v(state)=4.5 rise=1
meas tran t_track     when v(state)=5 fall=1
meas tran t_lock  when v(lock_v)=0.5 rise=1
let t_settled = t_lock + 10n
meas tran code_low  min v(code) from=$&t_settled to=2u
meas tran code_high max v(code) from=$&t_settled to=2u
meas tran lol_max      max v(lol_v)
meas tran cal_fail_max max v(cal_fail_v)

* figures
let search_us = t_search * 1e6
let lock_us = t_lock * 1e6
let dither_lsb = code_high - code_low
echo "search_coarse = $&coarse_search"
echo "search_us = $&search_us"
echo "lock_us = $&lock_us"
echo "dither_lsb = $&dither_lsb"

* checks
let failures = 0
if (coarse_search < 30) | (coarse_search > 32)
  let failures = failures + 1
end
if (t_fine < t_search) | (t_calibrate < t_fine) | (t_track < t_calibrate) | (t_lock < t_track) | (t_search < 0)
  let failures = failures + 1
end
if (t_lock < 0) | (t_lock > 2u) | (dither_lsb > 2) | (dither_lsb < 0)
  let failures = failures + 1
end
if (lol_max > 0.5) | (cal_fail_max > 0.5)
  let failures = failures + 1
end
echo "failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
