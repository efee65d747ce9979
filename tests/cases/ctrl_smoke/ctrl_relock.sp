* ------------------------------------------------------------------
* ctrl_relock.sp: preset controller released from standby to lock
* ------------------------------------------------------------------

* Runs from the repository root after `make rtl`, because d_cosim opens
* the image by a path relative to the working folder.

.option method=trap
.include loop_standin.spice

* stimulus, CTRL = 0x05 written on the 110 ns edge
vclk  clk_a  0 pulse(0 1.8 10n 50p 50p 9.95n 20n)
vrst  rst_a  0 pwl(0 0 25n 0 25.1n 1.8)
vwe   we_a   0 pwl(0 0 100n 0 100.1n 1.8 120n 1.8 120.1n 0)
vsel  sel_a  0 pwl(0 1.8 100n 1.8 100.1n 0 120n 0 120.1n 1.8)
vlow  low_a  0 0

ain [rst_a low_a clk_a we_a low_a low_a sel_a we_a we_a]
+   [rst_n standby clk reg_we a2 a1 a0 w2 w0] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* controller, reading STATUS outside the write
actrl [rst_n standby up clk reg_we a2 a1 a0 a2 a2 a2 a2 a2 w2 a2 w0]
+     [g5 g4 g3 g2 g1 g0 f5 f4 f3 f2 f1 f0 search lock lol cal_fail
+      r7 r6 r5 r4 r3 r2 r1 r0] ctrl
.model ctrl d_cosim simulation="ivlng"
+ sim_args=["build/rtl/deskew_ctrl_cosim.vvp" "+preset_coarse=31" "+preset_fine=19" "+preset_carry=25"]

xloop clk g5 g4 g3 g2 g1 g0 f5 f4 f3 f2 f1 f0 up loop_standin

* observation
aflags [search lock lol cal_fail r6 r5 r4 r3]
+      [search_v lock_v lol_v cal_fail_v s2 s1 s0 held_v] to_level
.model to_level dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bstate state 0 v = 4*v(s2) + 2*v(s1) + v(s0)
bcode  code  0 v = 25*v(xloop.coarse) + v(xloop.fine)

.control
set num_threads=1
tran 0.1n 600n

* Every figure starts invalid, because a failed meas keeps its old value.
let held_code = -1
let held_state = -1
let held = -1
let search_held = -1
let t_lock = -1
let code_low = -1
let code_high = 99999
meas tran held_code   find v(code)     at=95n
meas tran held_state  find v(state)    at=95n
meas tran held        find v(held_v)   at=95n
meas tran search_held find v(search_v) at=95n
meas tran t_lock when v(lock_v)=0.5 rise=1
let t_settled = t_lock + 10n
meas tran code_low  min v(code) from=$&t_settled to=600n
meas tran code_high max v(code) from=$&t_settled to=600n
meas tran lol_max   max v(lol_v)

* figures, updates counted from the release edge
let relock_updates = floor((t_lock - 110n) / 20n + 0.5)
let dither_lsb = code_high - code_low
echo "held_code = $&held_code"
echo "relock_updates = $&relock_updates"
echo "dither_lsb = $&dither_lsb"

* checks
let failures = 0
if (held_code <> 794) | (held_state <> 4) | (held < 0.5) | (search_held > 0.5)
  let failures = failures + 1
end
if (t_lock < 0) | (relock_updates > 16) | (dither_lsb > 2) | (dither_lsb < 0)
  let failures = failures + 1
end
if lol_max > 0.5
  let failures = failures + 1
end
echo "failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
