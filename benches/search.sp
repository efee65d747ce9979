* klasyncline search mode on transistors

* ------------------------------------------------------------------
* search.sp: marker search with codes loaded on the strobe
* ------------------------------------------------------------------

* The corner's includes, code lines, starting state and run length are
* in search_corner.inc, which is written beside this deck. The deck runs
* in that folder and writes its waveform table there.
.include search_corner.inc

* Device bypass is off by default in ngspice. With it on, a transistor
* whose terminal voltages have not moved is not evaluated again. At tt
* this cut the bench from 410 s to 339 s of CPU and moved the round
* trips by under 5 ps (signoff sim, working tree of 2026-12-21).
.option method=trap klu bypass=1

.csparam stop_time = {stop_time}

* ------------------------------------------------------------------
* Supply, reference and block pin
* ------------------------------------------------------------------

Vdd          vdd         0  {vdd}
Vref_source  ref_source  0  pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
Xref_buffer  ref_source  ref_drive vdd 0  outbuf
Xref_route   ref_drive   ref 0            route
Xblock_pin   mid 0 block_pin

* search held high, so the marker passes and both legs load on the strobe
Vsearch      search      0  {vdd}

* ------------------------------------------------------------------
* Deskew top and the controller's input cells
* ------------------------------------------------------------------

Xctrl_inputs clk_ctl up clk_ctl_in up_in vdd 0 ctrl_inputs

Xdut ref mid clk_ctl up search
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ vdd 0 deskew

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(mid) v(xdut.ret) v(xdut.marker_gated) v(xdut.strobe) v(clk_ctl_in) v(up_in) v(xctrl_inputs.clk_ctl_far) v(xctrl_inputs.up_far)
save v(xdut.xfwd.coarse_q5) v(xdut.xfwd.coarse_q4) v(xdut.xfwd.coarse_q3) v(xdut.xfwd.coarse_q2) v(xdut.xfwd.coarse_q1) v(xdut.xfwd.coarse_q0)
save v(xdut.xfwd.fine_q5) v(xdut.xfwd.fine_q4) v(xdut.xfwd.fine_q3) v(xdut.xfwd.fine_q2) v(xdut.xfwd.fine_q1) v(xdut.xfwd.fine_q0)
save v(xdut.xret.coarse_q5) v(xdut.xret.coarse_q4) v(xdut.xret.coarse_q3) v(xdut.xret.coarse_q2) v(xdut.xret.coarse_q1) v(xdut.xret.coarse_q0)
save v(xdut.xret.fine_q5) v(xdut.xret.fine_q4) v(xdut.xret.fine_q3) v(xdut.xret.fine_q2) v(xdut.xret.fine_q1) v(xdut.xret.fine_q0)
tran 25p $&stop_time 0 25p uic
wrdata search.txt v(ref) v(mid) v(xdut.ret) v(xdut.marker_gated) v(xdut.strobe) v(clk_ctl_in) v(up_in) v(xctrl_inputs.clk_ctl_far) v(xctrl_inputs.up_far) v(xdut.xfwd.coarse_q5) v(xdut.xfwd.coarse_q4) v(xdut.xfwd.coarse_q3) v(xdut.xfwd.coarse_q2) v(xdut.xfwd.coarse_q1) v(xdut.xfwd.coarse_q0) v(xdut.xfwd.fine_q5) v(xdut.xfwd.fine_q4) v(xdut.xfwd.fine_q3) v(xdut.xfwd.fine_q2) v(xdut.xfwd.fine_q1) v(xdut.xfwd.fine_q0) v(xdut.xret.coarse_q5) v(xdut.xret.coarse_q4) v(xdut.xret.coarse_q3) v(xdut.xret.coarse_q2) v(xdut.xret.coarse_q1) v(xdut.xret.coarse_q0) v(xdut.xret.fine_q5) v(xdut.xret.fine_q4) v(xdut.xret.fine_q3) v(xdut.xret.fine_q2) v(xdut.xret.fine_q1) v(xdut.xret.fine_q0)
.endc
.end
