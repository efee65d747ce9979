v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* bbpd.sch: bang-bang phase detector
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {opin.sym} -400 80 0 0 {name=p3 lab=up}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {Sense amplifier} 0 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MT L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {LVT for speed: tail conducts early in the clk ramp} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MI1 L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l5 lab=left}
C {lab_pin.sym} 740 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 780 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=VSS}
T {d load near a small inverter} 910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 0 {name=MI2 L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l9 lab=right}
C {lab_pin.sym} 1500 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 1540 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1540 0 0 0 {name=l12 lab=VSS}
T {gate on clk: d races clk, so the tie is at zero skew} 1670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 0 0 0 {name=MX1 L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l13 lab=set_b}
C {lab_pin.sym} 2260 0 0 0 {name=l14 lab=reset_b}
C {lab_pin.sym} 2300 30 0 0 {name=l15 lab=left}
C {lab_pin.sym} 2300 0 0 0 {name=l16 lab=VSS}
T {regeneration} 2430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MX2 L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=reset_b}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=set_b}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=right}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {mirror of MX1} 150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 200 0 0 {name=MX3 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 230 0 0 {name=l21 lab=set_b}
C {lab_pin.sym} 740 200 0 0 {name=l22 lab=reset_b}
C {lab_pin.sym} 780 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l24 lab=VDD}
T {regeneration} 910 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 200 0 0 {name=MX4 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 230 0 0 {name=l25 lab=reset_b}
C {lab_pin.sym} 1500 200 0 0 {name=l26 lab=set_b}
C {lab_pin.sym} 1540 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1540 200 0 0 {name=l28 lab=VDD}
T {mirror of MX3} 1670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 200 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 230 0 0 {name=l29 lab=set_b}
C {lab_pin.sym} 2260 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2300 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2300 200 0 0 {name=l32 lab=VDD}
T {min: precharge has half a period} 2430 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=reset_b}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {mirror of MR1} 150 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 400 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 430 0 0 {name=l37 lab=left}
C {lab_pin.sym} 740 400 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 780 370 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l40 lab=VDD}
T {min: precharge has half a period} 910 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 400 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 430 0 0 {name=l41 lab=right}
C {lab_pin.sym} 1500 400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1540 370 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1540 400 0 0 {name=l44 lab=VDD}
T {mirror of MR3} 1670 390 0 0 0.2 0.2 {}
T {Set-reset latch} 0 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=set}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=set_b}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=VSS}
T {min: hides the latch state from the SA, no hysteresis} 150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 800 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 830 0 0 {name=l49 lab=set}
C {lab_pin.sym} 740 800 0 0 {name=l50 lab=set_b}
C {lab_pin.sym} 780 770 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l52 lab=VDD}
T {2:1 for equal edges} 910 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 800 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 770 0 0 {name=l53 lab=reset}
C {lab_pin.sym} 1500 800 0 0 {name=l54 lab=reset_b}
C {lab_pin.sym} 1540 830 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1540 800 0 0 {name=l56 lab=VSS}
T {mirror of MNB1} 1670 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 800 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 830 0 0 {name=l57 lab=reset}
C {lab_pin.sym} 2260 800 0 0 {name=l58 lab=reset_b}
C {lab_pin.sym} 2300 770 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2300 800 0 0 {name=l60 lab=VDD}
T {mirror of MPB1} 2430 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MS1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l61 lab=set_stack}
C {lab_pin.sym} -20 1000 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 20 970 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l64 lab=VDD}
T {NOR pull-up, 2-high stack} 150 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1000 0 0 {name=MS2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1030 0 0 {name=l65 lab=sample}
C {lab_pin.sym} 740 1000 0 0 {name=l66 lab=sample_b}
C {lab_pin.sym} 780 970 0 0 {name=l67 lab=set_stack}
C {lab_pin.sym} 780 1000 0 0 {name=l68 lab=VDD}
T {NOR pull-up, 2-high stack} 910 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1000 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 970 0 0 {name=l69 lab=sample}
C {lab_pin.sym} 1500 1000 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 1540 1030 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1540 1000 0 0 {name=l72 lab=VSS}
T {min NOR pull-down} 1670 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1000 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 970 0 0 {name=l73 lab=sample}
C {lab_pin.sym} 2260 1000 0 0 {name=l74 lab=sample_b}
C {lab_pin.sym} 2300 1030 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2300 1000 0 0 {name=l76 lab=VSS}
T {min NOR pull-down} 2430 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MS5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l77 lab=reset_stack}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=set}
C {lab_pin.sym} 20 1170 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l80 lab=VDD}
T {mirror of MS1} 150 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1200 0 0 {name=MS6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1230 0 0 {name=l81 lab=sample_b}
C {lab_pin.sym} 740 1200 0 0 {name=l82 lab=sample}
C {lab_pin.sym} 780 1170 0 0 {name=l83 lab=reset_stack}
C {lab_pin.sym} 780 1200 0 0 {name=l84 lab=VDD}
T {mirror of MS2} 910 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1200 0 0 {name=MS7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1170 0 0 {name=l85 lab=sample_b}
C {lab_pin.sym} 1500 1200 0 0 {name=l86 lab=set}
C {lab_pin.sym} 1540 1230 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1540 1200 0 0 {name=l88 lab=VSS}
T {mirror of MS3} 1670 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1200 0 0 {name=MS8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1170 0 0 {name=l89 lab=sample_b}
C {lab_pin.sym} 2260 1200 0 0 {name=l90 lab=sample}
C {lab_pin.sym} 2300 1230 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2300 1200 0 0 {name=l92 lab=VSS}
T {mirror of MS4} 2430 1190 0 0 0.2 0.2 {}
T {Local clocks} 0 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l93 lab=clk_b}
C {lab_pin.sym} -20 1600 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 20 1630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l96 lab=VSS}
T {min: 6 small gates, keeps the clk pin light} 150 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1600 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1630 0 0 {name=l97 lab=clk_b}
C {lab_pin.sym} 740 1600 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 780 1570 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l100 lab=VDD}
T {2:1 for equal edges} 910 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1600 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1570 0 0 {name=l101 lab=clk_d}
C {lab_pin.sym} 1500 1600 0 0 {name=l102 lab=clk_b}
C {lab_pin.sym} 1540 1630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1540 1600 0 0 {name=l104 lab=VSS}
T {min: 4 small gates} 1670 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1600 0 0 {name=MPC2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1630 0 0 {name=l105 lab=clk_d}
C {lab_pin.sym} 2260 1600 0 0 {name=l106 lab=clk_b}
C {lab_pin.sym} 2300 1570 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2300 1600 0 0 {name=l108 lab=VDD}
T {2:1 for equal edges} 2430 1590 0 0 0.2 0.2 {}
T {Retiming flop} 0 1890 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l109 lab=master}
C {lab_pin.sym} -20 2000 0 0 {name=l110 lab=clk_d}
C {lab_pin.sym} 20 2030 0 0 {name=l111 lab=sample}
C {lab_pin.sym} 20 2000 0 0 {name=l112 lab=VSS}
T {min: open while clk is high} 150 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2000 0 0 {name=MPM1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2030 0 0 {name=l113 lab=master}
C {lab_pin.sym} 740 2000 0 0 {name=l114 lab=clk_b}
C {lab_pin.sym} 780 1970 0 0 {name=l115 lab=sample}
C {lab_pin.sym} 780 2000 0 0 {name=l116 lab=VDD}
T {min: open while clk is high} 910 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2000 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1970 0 0 {name=l117 lab=master_b}
C {lab_pin.sym} 1500 2000 0 0 {name=l118 lab=master}
C {lab_pin.sym} 1540 2030 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1540 2000 0 0 {name=l120 lab=VSS}
T {min} 1670 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2000 0 0 {name=MPM2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2030 0 0 {name=l121 lab=master_b}
C {lab_pin.sym} 2260 2000 0 0 {name=l122 lab=master}
C {lab_pin.sym} 2300 1970 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2300 2000 0 0 {name=l124 lab=VDD}
T {2:1 for equal edges} 2430 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MNM3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l125 lab=master_hold}
C {lab_pin.sym} -20 2200 0 0 {name=l126 lab=master_b}
C {lab_pin.sym} 20 2230 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l128 lab=VSS}
T {min keeper} 150 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2200 0 0 {name=MPM3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2230 0 0 {name=l129 lab=master_hold}
C {lab_pin.sym} 740 2200 0 0 {name=l130 lab=master_b}
C {lab_pin.sym} 780 2170 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 780 2200 0 0 {name=l132 lab=VDD}
T {min keeper} 910 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2200 0 0 {name=MNM4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 2170 0 0 {name=l133 lab=master}
C {lab_pin.sym} 1500 2200 0 0 {name=l134 lab=clk_b}
C {lab_pin.sym} 1540 2230 0 0 {name=l135 lab=master_hold}
C {lab_pin.sym} 1540 2200 0 0 {name=l136 lab=VSS}
T {min keeper gate} 1670 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2200 0 0 {name=MPM4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2230 0 0 {name=l137 lab=master}
C {lab_pin.sym} 2260 2200 0 0 {name=l138 lab=clk_d}
C {lab_pin.sym} 2300 2170 0 0 {name=l139 lab=master_hold}
C {lab_pin.sym} 2300 2200 0 0 {name=l140 lab=VDD}
T {min keeper gate} 2430 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l141 lab=slave}
C {lab_pin.sym} -20 2400 0 0 {name=l142 lab=clk_b}
C {lab_pin.sym} 20 2430 0 0 {name=l143 lab=master_b}
C {lab_pin.sym} 20 2400 0 0 {name=l144 lab=VSS}
T {min: opens at clk fall} 150 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2400 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2430 0 0 {name=l145 lab=slave}
C {lab_pin.sym} 740 2400 0 0 {name=l146 lab=clk_d}
C {lab_pin.sym} 780 2370 0 0 {name=l147 lab=master_b}
C {lab_pin.sym} 780 2400 0 0 {name=l148 lab=VDD}
T {min: opens at clk fall} 910 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2400 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 2370 0 0 {name=l149 lab=slave_b}
C {lab_pin.sym} 1500 2400 0 0 {name=l150 lab=slave}
C {lab_pin.sym} 1540 2430 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1540 2400 0 0 {name=l152 lab=VSS}
T {min keeper} 1670 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2400 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2430 0 0 {name=l153 lab=slave_b}
C {lab_pin.sym} 2260 2400 0 0 {name=l154 lab=slave}
C {lab_pin.sym} 2300 2370 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2300 2400 0 0 {name=l156 lab=VDD}
T {min keeper} 2430 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l157 lab=slave_hold}
C {lab_pin.sym} -20 2600 0 0 {name=l158 lab=slave_b}
C {lab_pin.sym} 20 2630 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l160 lab=VSS}
T {min keeper} 150 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2600 0 0 {name=MPS3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2630 0 0 {name=l161 lab=slave_hold}
C {lab_pin.sym} 740 2600 0 0 {name=l162 lab=slave_b}
C {lab_pin.sym} 780 2570 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 780 2600 0 0 {name=l164 lab=VDD}
T {min keeper} 910 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2600 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 2570 0 0 {name=l165 lab=slave}
C {lab_pin.sym} 1500 2600 0 0 {name=l166 lab=clk_d}
C {lab_pin.sym} 1540 2630 0 0 {name=l167 lab=slave_hold}
C {lab_pin.sym} 1540 2600 0 0 {name=l168 lab=VSS}
T {min keeper gate} 1670 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2600 0 0 {name=MPS4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2630 0 0 {name=l169 lab=slave}
C {lab_pin.sym} 2260 2600 0 0 {name=l170 lab=clk_b}
C {lab_pin.sym} 2300 2570 0 0 {name=l171 lab=slave_hold}
C {lab_pin.sym} 2300 2600 0 0 {name=l172 lab=VDD}
T {min keeper gate} 2430 2590 0 0 0.2 0.2 {}
T {Output} 0 2890 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MNO1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l173 lab=up}
C {lab_pin.sym} -20 3000 0 0 {name=l174 lab=slave}
C {lab_pin.sym} 20 3030 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 20 3000 0 0 {name=l176 lab=VSS}
T {2x: 10 fF plus bridge} 150 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 3000 0 0 {name=MPO1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3030 0 0 {name=l177 lab=up}
C {lab_pin.sym} 740 3000 0 0 {name=l178 lab=slave}
C {lab_pin.sym} 780 2970 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 780 3000 0 0 {name=l180 lab=VDD}
T {2:1 for equal edges} 910 2990 0 0 0.2 0.2 {}
