v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* div4.sch: TSPC divide-by-4 with marker and strobe
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=clk_ctl}
C {opin.sym} -400 80 0 0 {name=p3 lab=marker}
C {opin.sym} -400 120 0 0 {name=p4 lab=strobe}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {Johnson counter} 0 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a1_stack}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q2}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {2-high p stack, 3x n} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MA2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 740 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=a1_stack}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=VDD}
T {2-high p stack, 3x n} 910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 0 {name=MA3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 1500 0 0 0 {name=l10 lab=q2}
C {lab_pin.sym} 1540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l12 lab=VSS}
T {min} 1670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=b1}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VDD}
T {precharge has half a period} 150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MB2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 740 200 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 780 230 0 0 {name=l19 lab=b1_stack}
C {lab_pin.sym} 780 200 0 0 {name=l20 lab=VSS}
T {fast evaluate: shortens q glitch} 910 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 200 0 0 {name=MB3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 170 0 0 {name=l21 lab=b1_stack}
C {lab_pin.sym} 1500 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1540 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1540 200 0 0 {name=l24 lab=VSS}
T {fast evaluate: shortens q glitch} 1670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MQ1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=q1}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 20 370 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VDD}
T {pull-up for 4 gates of load} 150 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=MQ2 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l29 lab=q1}
C {lab_pin.sym} 740 400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 780 430 0 0 {name=l31 lab=q1_stack}
C {lab_pin.sym} 780 400 0 0 {name=l32 lab=VSS}
T {weak: q dips to 1.4 V, not lower, on hold edges} 910 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 400 0 0 {name=MQ3 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 370 0 0 {name=l33 lab=q1_stack}
C {lab_pin.sym} 1500 400 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 1540 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1540 400 0 0 {name=l36 lab=VSS}
T {as the clocked device above} 1670 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MA4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l37 lab=a2_stack}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=q1_b}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=VDD}
T {as in flop 1} 150 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 600 0 0 {name=MA5 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l41 lab=a2}
C {lab_pin.sym} 740 600 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 780 570 0 0 {name=l43 lab=a2_stack}
C {lab_pin.sym} 780 600 0 0 {name=l44 lab=VDD}
T {as in flop 1} 910 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 600 0 0 {name=MA6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 570 0 0 {name=l45 lab=a2}
C {lab_pin.sym} 1500 600 0 0 {name=l46 lab=q1_b}
C {lab_pin.sym} 1540 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1540 600 0 0 {name=l48 lab=VSS}
T {as in flop 1} 1670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MB4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l49 lab=b2}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 770 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=VDD}
T {as in flop 1} 150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 800 0 0 {name=MB5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l53 lab=b2}
C {lab_pin.sym} 740 800 0 0 {name=l54 lab=a2}
C {lab_pin.sym} 780 830 0 0 {name=l55 lab=b2_stack}
C {lab_pin.sym} 780 800 0 0 {name=l56 lab=VSS}
T {as in flop 1} 910 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 800 0 0 {name=MB6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 770 0 0 {name=l57 lab=b2_stack}
C {lab_pin.sym} 1500 800 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1540 830 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1540 800 0 0 {name=l60 lab=VSS}
T {as in flop 1} 1670 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MQ4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l61 lab=q2}
C {lab_pin.sym} -20 1000 0 0 {name=l62 lab=b2}
C {lab_pin.sym} 20 970 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l64 lab=VDD}
T {as in flop 1} 150 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1000 0 0 {name=MQ5 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 970 0 0 {name=l65 lab=q2}
C {lab_pin.sym} 740 1000 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 780 1030 0 0 {name=l67 lab=q2_stack}
C {lab_pin.sym} 780 1000 0 0 {name=l68 lab=VSS}
T {as in flop 1} 910 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1000 0 0 {name=MQ6 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 970 0 0 {name=l69 lab=q2_stack}
C {lab_pin.sym} 1500 1000 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 1540 1030 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1540 1000 0 0 {name=l72 lab=VSS}
T {as in flop 1} 1670 990 0 0 0.2 0.2 {}
T {Output buffers} 0 1290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MD1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l74 lab=q1}
C {lab_pin.sym} 20 1370 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l76 lab=VDD}
T {dummy: q1 load equal to q2 load} 150 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1400 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1370 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 740 1400 0 0 {name=l78 lab=q1}
C {lab_pin.sym} 780 1430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 780 1400 0 0 {name=l80 lab=VSS}
T {dummy: q1 load equal to q2 load} 910 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1400 0 0 {name=MNQ1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1370 0 0 {name=l81 lab=q1_b}
C {lab_pin.sym} 1500 1400 0 0 {name=l82 lab=q1}
C {lab_pin.sym} 1540 1430 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1540 1400 0 0 {name=l84 lab=VSS}
T {low trip point: rejects q1 dips} 1670 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPQ1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l85 lab=q1_b}
C {lab_pin.sym} -20 1600 0 0 {name=l86 lab=q1}
C {lab_pin.sym} 20 1570 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l88 lab=VDD}
T {1.5:1 keeps the trip point low} 150 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1600 0 0 {name=MNQ2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1570 0 0 {name=l89 lab=q2_b}
C {lab_pin.sym} 740 1600 0 0 {name=l90 lab=q2}
C {lab_pin.sym} 780 1630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 780 1600 0 0 {name=l92 lab=VSS}
T {as MNQ1, equal q loads} 910 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1600 0 0 {name=MPQ2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1630 0 0 {name=l93 lab=q2_b}
C {lab_pin.sym} 1500 1600 0 0 {name=l94 lab=q2}
C {lab_pin.sym} 1540 1570 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1540 1600 0 0 {name=l96 lab=VDD}
T {as MPQ1} 1670 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNO1 L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l97 lab=clk_ctl}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=q1_b}
C {lab_pin.sym} 20 1830 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l100 lab=VSS}
T {20 fF plus bridge} 150 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1800 0 0 {name=MPO1 L=0.15 W=2.50 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1830 0 0 {name=l101 lab=clk_ctl}
C {lab_pin.sym} 740 1800 0 0 {name=l102 lab=q1_b}
C {lab_pin.sym} 780 1770 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l104 lab=VDD}
T {2:1 for equal edges} 910 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1800 0 0 {name=MNO2 L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1770 0 0 {name=l105 lab=marker}
C {lab_pin.sym} 1500 1800 0 0 {name=l106 lab=q2_b}
C {lab_pin.sym} 1540 1830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1540 1800 0 0 {name=l108 lab=VSS}
T {as MNO1: marker tracks clk_ctl} 1670 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPO2 L=0.15 W=2.50 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l109 lab=marker}
C {lab_pin.sym} -20 2000 0 0 {name=l110 lab=q2_b}
C {lab_pin.sym} 20 1970 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 2000 0 0 {name=l112 lab=VDD}
T {as MPO1} 150 1990 0 0 0.2 0.2 {}
T {Strobe} 0 2290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNC1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l113 lab=clk_b}
C {lab_pin.sym} -20 2400 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 20 2430 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l116 lab=VSS}
T {drives the NAND3 top pair} 150 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2400 0 0 {name=MPC1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2430 0 0 {name=l117 lab=clk_b}
C {lab_pin.sym} 740 2400 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 780 2370 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 780 2400 0 0 {name=l120 lab=VDD}
T {2:1 for equal edges} 910 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2400 0 0 {name=MS1 L=0.15 W=2.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 2370 0 0 {name=l121 lab=strobe_b}
C {lab_pin.sym} 1500 2400 0 0 {name=l122 lab=clk_b}
C {lab_pin.sym} 1540 2430 0 0 {name=l123 lab=strobe_stack1}
C {lab_pin.sym} 1540 2400 0 0 {name=l124 lab=VSS}
T {3-high stack, clk_b on top} 1670 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MS2 L=0.15 W=2.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l125 lab=strobe_stack1}
C {lab_pin.sym} -20 2600 0 0 {name=l126 lab=clk_ctl}
C {lab_pin.sym} 20 2630 0 0 {name=l127 lab=strobe_stack2}
C {lab_pin.sym} 20 2600 0 0 {name=l128 lab=VSS}
T {on clk_ctl, not q1: the stack would bootstrap the floating q1} 150 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2600 0 0 {name=MS3 L=0.15 W=2.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2570 0 0 {name=l129 lab=strobe_stack2}
C {lab_pin.sym} 740 2600 0 0 {name=l130 lab=q2_b}
C {lab_pin.sym} 780 2630 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 780 2600 0 0 {name=l132 lab=VSS}
T {3-high stack} 910 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2600 0 0 {name=MS4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 2630 0 0 {name=l133 lab=strobe_b}
C {lab_pin.sym} 1500 2600 0 0 {name=l134 lab=clk_b}
C {lab_pin.sym} 1540 2570 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1540 2600 0 0 {name=l136 lab=VDD}
T {NAND pull-up} 1670 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MS5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l137 lab=strobe_b}
C {lab_pin.sym} -20 2800 0 0 {name=l138 lab=clk_ctl}
C {lab_pin.sym} 20 2770 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 20 2800 0 0 {name=l140 lab=VDD}
T {NAND pull-up, on clk_ctl as MS2} 150 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2800 0 0 {name=MS6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2830 0 0 {name=l141 lab=strobe_b}
C {lab_pin.sym} 740 2800 0 0 {name=l142 lab=q2_b}
C {lab_pin.sym} 780 2770 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 780 2800 0 0 {name=l144 lab=VDD}
T {NAND pull-up} 910 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2800 0 0 {name=MNS1 L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 2770 0 0 {name=l145 lab=strobe}
C {lab_pin.sym} 1500 2800 0 0 {name=l146 lab=strobe_late_b}
C {lab_pin.sym} 1540 2830 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1540 2800 0 0 {name=l148 lab=VSS}
T {two buffer inputs and their stub} 1670 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MPS1 L=0.15 W=2.50 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l149 lab=strobe}
C {lab_pin.sym} -20 3000 0 0 {name=l150 lab=strobe_late_b}
C {lab_pin.sym} 20 2970 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 20 3000 0 0 {name=l152 lab=VDD}
T {2.5:1 for equal edges} 150 2990 0 0 0.2 0.2 {}
T {Strobe delay} 0 3190 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=MND1 L=0.90 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l153 lab=strobe_mid}
C {lab_pin.sym} -20 3400 0 0 {name=l154 lab=strobe_b}
C {lab_pin.sym} 20 3430 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 20 3400 0 0 {name=l156 lab=VSS}
T {long: 0.6 ns later at ff, 2.5 ns for the code bus} 150 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 3400 0 0 {name=MPD1 L=0.90 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3430 0 0 {name=l157 lab=strobe_mid}
C {lab_pin.sym} 740 3400 0 0 {name=l158 lab=strobe_b}
C {lab_pin.sym} 780 3370 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 780 3400 0 0 {name=l160 lab=VDD}
T {as MND1, 2:1} 910 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 3400 0 0 {name=MND2 L=0.90 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 3370 0 0 {name=l161 lab=strobe_late_b}
C {lab_pin.sym} 1500 3400 0 0 {name=l162 lab=strobe_mid}
C {lab_pin.sym} 1540 3430 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1540 3400 0 0 {name=l164 lab=VSS}
T {1.0 ns at ss, still 0.29 ns before the marker launch} 1670 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MPD2 L=0.90 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l165 lab=strobe_late_b}
C {lab_pin.sym} -20 3600 0 0 {name=l166 lab=strobe_mid}
C {lab_pin.sym} 20 3570 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 20 3600 0 0 {name=l168 lab=VDD}
T {as MND2, 2:1} 150 3590 0 0 0.2 0.2 {}
