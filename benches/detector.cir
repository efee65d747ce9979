* ------------------------------------------------------------------
* detector.cir: detector phase search and divider timing fixture
* ------------------------------------------------------------------

.option method=trap klu

* ------------------------------------------------------------------
* Supply, REF and RET
* ------------------------------------------------------------------

.func wrap(x, span) {x - span * floor(x / span)}
.func clock(x) {max(0, min(1, min(wrap(x + edge/2, period), period/2 + edge - wrap(x + edge/2, period)) / edge))}

Vdd           vdd         0  {vdd}
Vref_source   ref_source  0  pulse(0 {vdd} {first_edge - edge/2} {edge} {edge} {period/2 - edge} {period})
Bret_source   ret_source  0  V = vdd * clock(time - first_edge - v(phase) * 1p)
Xref_buffer   ref_source ref_drive vdd 0  outbuf
Xref_route    ref_drive ref 0             route
Xret_buffer   ret_source ret_drive vdd 0  outbuf
Xret_route    ret_drive ret 0             route

* RET's source leads or lags REF's by the voltage on node phase (1 V a
* picosecond), which the deck that includes this file drives.

* search held high through a code line buffer, so the marker passes
Vsearch       search_source 0 {vdd}
Xsearch       search_source 0 0 vdd vdd search sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Pins, detector and divider as in the deskew top
* ------------------------------------------------------------------

* forward leg input on REF, with one inverter as the coarse line's first stage
Xref_mux      ref marker_gated search line_in vdd 0 inmux
Xline_load    line_in 0 0 vdd vdd line_load sky130_fd_sc_hd__inv_2
Xret_load     ret 0 block_pin

Xdetector     ref ret up div_clk vdd 0 detector
Xdiv4         div_clk clk_ctl marker strobe vdd 0 div4
Xmarker_gate  marker search 0 0 vdd vdd marker_gated sky130_fd_sc_hd__and2_1

* controller inputs and the strobe buffers of both legs
Xctrl_inputs  clk_ctl up clk_ctl_in up_in vdd 0 ctrl_inputs
Xstrobe_fwd   strobe 0 0 vdd vdd strobe_fwd sky130_fd_sc_hd__buf_2
Xstrobe_ret   strobe 0 0 vdd vdd strobe_near sky130_fd_sc_hd__buf_2
Xstrobe_wire  strobe_near strobe_ret 0 route
