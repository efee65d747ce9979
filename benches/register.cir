* ------------------------------------------------------------------
* register.cir: code register taking words around its loading edge
* ------------------------------------------------------------------

.option method=trap klu

* ------------------------------------------------------------------
* Supply and loading clock
* ------------------------------------------------------------------

Vdd           vdd          0  {vdd}
Xrail         vdd vddl 0      rail

* The fine output clocks the register in tracking, driven and loaded by
* output-buffer stages as in the leg.
Vclock        clock_source 0  pulse(0 {vdd} {first_edge} 100p 100p {period/2 - 100p} {period})
Xclock_drive  clock_source clock vddl 0       outbuf
Xclock_load   clock clock_load_out vddl 0     outbuf

* ------------------------------------------------------------------
* Code lines, sources written by the bench
* ------------------------------------------------------------------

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
* Register and its load
* ------------------------------------------------------------------

* tracking: search and strobe low
Xregister code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ clock 0 0 coarse_q5 coarse_q4 coarse_q3 coarse_q2 coarse_q1 coarse_q0
+ fine_q5 fine_q4 fine_q3 fine_q2 fine_q1 fine_q0 vddl 0 code_reg

* Gate load of the selector and the fine section on each output, as
* Cox W L plus overlap of the gates that each select line drives in
* their netlists. Wiring is left out.
Cload_c5  coarse_q5 0  10f
Cload_c4  coarse_q4 0  18f
Cload_c3  coarse_q3 0  23f
Cload_c2  coarse_q2 0  46f
Cload_c1  coarse_q1 0  93f
Cload_c0  coarse_q0 0  119f
Cload_f5  fine_q5   0  24f
Cload_f4  fine_q4   0  12f
Cload_f3  fine_q3   0  6f
Cload_f2  fine_q2   0  3f
Cload_f1  fine_q1   0  1.5f
Cload_f0  fine_q0   0  0.7f
