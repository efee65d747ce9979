* ------------------------------------------------------------------
* fine_steps.cir: short stepped deck of the fine code
* ------------------------------------------------------------------

.option method=trap klu

* ------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------

* The leg's rail is held at the loaded level of the whole leg, which the
* few stages here would not draw.
Vdd           vdd         0        {vdd}
Vrail         vddl        0        {rail}
Vrail_return  leg_vss     0        {rail_return}
Vref_source   ref_source  0        pulse(0 {vdd} {ref_delay} 100p 100p {period/2 - 100p} {period})
Xref_buffer   ref_source  ref_near vdd 0  outbuf
Xref_route    ref_near    ref      0      route

* The register comes out of the operating point in any state, and the
* multiplexer passes edges for one code only, so the register takes the
* first code on a strobe of the search before tracking clocks it.
Vsearch       search      0        pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vstrobe       strobe      0        pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0)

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
* Selected part of the leg and MID load
* ------------------------------------------------------------------

* The stages around the selected tap are the line's own devices, cut
* from its netlist by the bench, and drive the multiplexer, whose other
* taps take the line's input (subcircuit line_cut).
Xline  ref coarse_q5 coarse_q4 coarse_q3 coarse_q2 coarse_q1 coarse_q0 mux_out
+      vddl leg_vss line_cut
Xreg   code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+      fine_out strobe search coarse_q5 coarse_q4 coarse_q3 coarse_q2 coarse_q1 coarse_q0
+      fine_q5 fine_q4 fine_q3 fine_q2 fine_q1 fine_q0 vddl leg_vss code_reg
Xfine  mux_out fine_q5 fine_q4 fine_q3 fine_q2 fine_q1 fine_q0 fine_out vddl leg_vss fine_load
Xout   fine_out leg_out vddl leg_vss outbuf
Xmid_route  leg_out mid 0  route
Xmid_pin    mid 0          block_pin
Xmid_load   mid 0 0 load_out vdd 0  inmux
