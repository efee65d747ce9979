v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* code_reg.sch: twelve-bit code register, static master-slave
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=coarse[5:0]}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=fine[5:0]}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=strobe}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=search}
C {opin.sym} -600 0 0 0 {name=p6 lab=q[11:0]}
C {iopin.sym} -600 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 80 0 0 {name=p8 lab=VSS}
T {clock select: clock = search ? strobe : clk} -600 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 300 0 0 {name=MPSB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -620 300 0 0 {name=l2 lab=search}
C {lab_pin.sym} -580 330 0 1 {name=l3 lab=search_b}
C {lab_pin.sym} -580 300 0 1 {name=l4 lab=VDD}
T {static control input} -530 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 460 0 0 {name=MNSB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 430 0 1 {name=l5 lab=search_b}
C {lab_pin.sym} -620 460 0 0 {name=l6 lab=search}
C {lab_pin.sym} -580 490 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -580 460 0 1 {name=l8 lab=VSS}
T {static control input} -530 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 700 0 0 {name=MPAL L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 670 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -620 700 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -580 730 0 1 {name=l11 lab=pick_clk}
C {lab_pin.sym} -580 700 0 1 {name=l12 lab=VDD}
T {two-high stack, twice the inverter width} -530 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 700 0 0 {name=MPBL L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 670 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -420 700 0 0 {name=l14 lab=search_b}
C {lab_pin.sym} -380 730 0 1 {name=l15 lab=pick_clk}
C {lab_pin.sym} -380 700 0 1 {name=l16 lab=VDD}
T {two-high stack, twice the inverter width} -330 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 900 0 0 {name=MNAL L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 870 0 1 {name=l17 lab=pick_clk}
C {lab_pin.sym} -620 900 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -580 930 0 1 {name=l19 lab=stack_pick_clk}
C {lab_pin.sym} -580 900 0 1 {name=l20 lab=VSS}
T {two-high stack, twice the inverter width} -530 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 1100 0 0 {name=MNBL L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1070 0 1 {name=l21 lab=stack_pick_clk}
C {lab_pin.sym} -620 1100 0 0 {name=l22 lab=search_b}
C {lab_pin.sym} -580 1130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -580 1100 0 1 {name=l24 lab=VSS}
T {two-high stack, twice the inverter width} -530 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 1300 0 0 {name=MPAS L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -620 1300 0 0 {name=l26 lab=strobe}
C {lab_pin.sym} -580 1330 0 1 {name=l27 lab=pick_strobe}
C {lab_pin.sym} -580 1300 0 1 {name=l28 lab=VDD}
T {two-high stack, twice the inverter width} -530 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1300 0 0 {name=MPBS L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -420 1300 0 0 {name=l30 lab=search}
C {lab_pin.sym} -380 1330 0 1 {name=l31 lab=pick_strobe}
C {lab_pin.sym} -380 1300 0 1 {name=l32 lab=VDD}
T {two-high stack, twice the inverter width} -330 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 1500 0 0 {name=MNAS L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1470 0 1 {name=l33 lab=pick_strobe}
C {lab_pin.sym} -620 1500 0 0 {name=l34 lab=strobe}
C {lab_pin.sym} -580 1530 0 1 {name=l35 lab=stack_pick_strobe}
C {lab_pin.sym} -580 1500 0 1 {name=l36 lab=VSS}
T {two-high stack, twice the inverter width} -530 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 1700 0 0 {name=MNBS L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1670 0 1 {name=l37 lab=stack_pick_strobe}
C {lab_pin.sym} -620 1700 0 0 {name=l38 lab=search}
C {lab_pin.sym} -580 1730 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -580 1700 0 1 {name=l40 lab=VSS}
T {two-high stack, twice the inverter width} -530 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 1900 0 0 {name=MPAC L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1870 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -620 1900 0 0 {name=l42 lab=pick_clk}
C {lab_pin.sym} -580 1930 0 1 {name=l43 lab=clock_raw}
C {lab_pin.sym} -580 1900 0 1 {name=l44 lab=VDD}
T {two-high stack, twice the inverter width} -530 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1900 0 0 {name=MPBC L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1870 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -420 1900 0 0 {name=l46 lab=pick_strobe}
C {lab_pin.sym} -380 1930 0 1 {name=l47 lab=clock_raw}
C {lab_pin.sym} -380 1900 0 1 {name=l48 lab=VDD}
T {two-high stack, twice the inverter width} -330 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 2100 0 0 {name=MNAC L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 2070 0 1 {name=l49 lab=clock_raw}
C {lab_pin.sym} -620 2100 0 0 {name=l50 lab=pick_clk}
C {lab_pin.sym} -580 2130 0 1 {name=l51 lab=stack_clock_raw}
C {lab_pin.sym} -580 2100 0 1 {name=l52 lab=VSS}
T {two-high stack, twice the inverter width} -530 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 2300 0 0 {name=MNBC L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 2270 0 1 {name=l53 lab=stack_clock_raw}
C {lab_pin.sym} -620 2300 0 0 {name=l54 lab=pick_strobe}
C {lab_pin.sym} -580 2330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -580 2300 0 1 {name=l56 lab=VSS}
T {two-high stack, twice the inverter width} -530 2320 0 0 0.2 0.2 {}
T {clock drivers} -100 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 300 0 0 {name=MPCB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -120 300 0 0 {name=l58 lab=clock_raw}
C {lab_pin.sym} -80 330 0 1 {name=l59 lab=clock_b}
C {lab_pin.sym} -80 300 0 1 {name=l60 lab=VDD}
T {drives 48 gates of the twelve flops} -30 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 460 0 0 {name=MNCB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 430 0 1 {name=l61 lab=clock_b}
C {lab_pin.sym} -120 460 0 0 {name=l62 lab=clock_raw}
C {lab_pin.sym} -80 490 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -80 460 0 1 {name=l64 lab=VSS}
T {drives 48 gates of the twelve flops} -30 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 700 0 0 {name=MPCK L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -120 700 0 0 {name=l66 lab=clock_b}
C {lab_pin.sym} -80 730 0 1 {name=l67 lab=clock}
C {lab_pin.sym} -80 700 0 1 {name=l68 lab=VDD}
T {drives 48 gates of the twelve flops} -30 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 860 0 0 {name=MNCK L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 830 0 1 {name=l69 lab=clock}
C {lab_pin.sym} -120 860 0 0 {name=l70 lab=clock_b}
C {lab_pin.sym} -80 890 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} -80 860 0 1 {name=l72 lab=VSS}
T {drives 48 gates of the twelve flops} -30 880 0 0 0.2 0.2 {}
C {capa.sym} -100 1100 0 0 {name=CWB m=1 value=5f}
C {lab_pin.sym} -100 1070 0 1 {name=l73 lab=clock_b}
C {lab_pin.sym} -100 1130 0 1 {name=l74 lab=VSS}
T {wire estimate, across the twelve flops} -60 1110 0 0 0.2 0.2 {}
C {capa.sym} 100 1100 0 0 {name=CWC m=1 value=5f}
C {lab_pin.sym} 100 1070 0 1 {name=l75 lab=clock}
C {lab_pin.sym} 100 1130 0 1 {name=l76 lab=VSS}
T {wire estimate, across the twelve flops} 140 1110 0 0 0.2 0.2 {}
T {static master-slave flip-flops, bit 11 first} 400 -350 0 0 0.3 0.3 {}
T {master latch, open while the clock is low} 400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNM[11:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l77 lab=master[11:0]}
C {lab_pin.sym} 380 0 0 0 {name=l78 lab=clock_b}
C {lab_pin.sym} 420 30 0 1 {name=l79 lab=coarse[5:0],fine[5:0]}
C {lab_pin.sym} 420 0 0 1 {name=l80 lab=VSS}
T {minimum transmission gate} 470 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPM[11:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l81 lab=coarse[5:0],fine[5:0]}
C {lab_pin.sym} 380 200 0 0 {name=l82 lab=clock}
C {lab_pin.sym} 420 230 0 1 {name=l83 lab=master[11:0]}
C {lab_pin.sym} 420 200 0 1 {name=l84 lab=VDD}
T {minimum transmission gate} 470 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPMI[11:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l86 lab=master[11:0]}
C {lab_pin.sym} 820 30 0 1 {name=l87 lab=master_b[11:0]}
C {lab_pin.sym} 820 0 0 1 {name=l88 lab=VDD}
T {drives the slave pass gate only} 870 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MNMI[11:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l89 lab=master_b[11:0]}
C {lab_pin.sym} 780 160 0 0 {name=l90 lab=master[11:0]}
C {lab_pin.sym} 820 190 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 820 160 0 1 {name=l92 lab=VSS}
T {drives the slave pass gate only} 870 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPMF1[11:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l94 lab=master_b[11:0]}
C {lab_pin.sym} 1220 30 0 1 {name=l95 lab=master_hold_p[11:0]}
C {lab_pin.sym} 1220 0 0 1 {name=l96 lab=VDD}
T {clocked feedback, off while its latch is written} 1270 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPMF2[11:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l97 lab=master_hold_p[11:0]}
C {lab_pin.sym} 1180 200 0 0 {name=l98 lab=clock_b}
C {lab_pin.sym} 1220 230 0 1 {name=l99 lab=master[11:0]}
C {lab_pin.sym} 1220 200 0 1 {name=l100 lab=VDD}
T {clocked feedback, off while its latch is written} 1270 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNMF2[11:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l101 lab=master[11:0]}
C {lab_pin.sym} 1180 400 0 0 {name=l102 lab=clock}
C {lab_pin.sym} 1220 430 0 1 {name=l103 lab=master_hold_n[11:0]}
C {lab_pin.sym} 1220 400 0 1 {name=l104 lab=VSS}
T {clocked feedback, off while its latch is written} 1270 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNMF1[11:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l105 lab=master_hold_n[11:0]}
C {lab_pin.sym} 1180 600 0 0 {name=l106 lab=master_b[11:0]}
C {lab_pin.sym} 1220 630 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l108 lab=VSS}
T {clocked feedback, off while its latch is written} 1270 620 0 0 0.2 0.2 {}
T {slave latch, open while the clock is high} 1600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNS[11:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l109 lab=slave[11:0]}
C {lab_pin.sym} 1580 0 0 0 {name=l110 lab=clock}
C {lab_pin.sym} 1620 30 0 1 {name=l111 lab=master_b[11:0]}
C {lab_pin.sym} 1620 0 0 1 {name=l112 lab=VSS}
T {minimum transmission gate} 1670 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPS[11:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l113 lab=master_b[11:0]}
C {lab_pin.sym} 1580 200 0 0 {name=l114 lab=clock_b}
C {lab_pin.sym} 1620 230 0 1 {name=l115 lab=slave[11:0]}
C {lab_pin.sym} 1620 200 0 1 {name=l116 lab=VDD}
T {minimum transmission gate} 1670 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPQI[11:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l118 lab=slave[11:0]}
C {lab_pin.sym} 2020 30 0 1 {name=l119 lab=q[11:0]}
C {lab_pin.sym} 2020 0 0 1 {name=l120 lab=VDD}
T {drives up to 64 select gates} 2070 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MNQI[11:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l121 lab=q[11:0]}
C {lab_pin.sym} 1980 160 0 0 {name=l122 lab=slave[11:0]}
C {lab_pin.sym} 2020 190 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2020 160 0 1 {name=l124 lab=VSS}
T {drives up to 64 select gates} 2070 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPSF1[11:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l126 lab=q[11:0]}
C {lab_pin.sym} 2420 30 0 1 {name=l127 lab=slave_hold_p[11:0]}
C {lab_pin.sym} 2420 0 0 1 {name=l128 lab=VDD}
T {clocked feedback, off while its latch is written} 2470 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MPSF2[11:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l129 lab=slave_hold_p[11:0]}
C {lab_pin.sym} 2380 200 0 0 {name=l130 lab=clock}
C {lab_pin.sym} 2420 230 0 1 {name=l131 lab=slave[11:0]}
C {lab_pin.sym} 2420 200 0 1 {name=l132 lab=VDD}
T {clocked feedback, off while its latch is written} 2470 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNSF2[11:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l133 lab=slave[11:0]}
C {lab_pin.sym} 2380 400 0 0 {name=l134 lab=clock_b}
C {lab_pin.sym} 2420 430 0 1 {name=l135 lab=slave_hold_n[11:0]}
C {lab_pin.sym} 2420 400 0 1 {name=l136 lab=VSS}
T {clocked feedback, off while its latch is written} 2470 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MNSF1[11:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l137 lab=slave_hold_n[11:0]}
C {lab_pin.sym} 2380 600 0 0 {name=l138 lab=q[11:0]}
C {lab_pin.sym} 2420 630 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2420 600 0 1 {name=l140 lab=VSS}
T {clocked feedback, off while its latch is written} 2470 620 0 0 0.2 0.2 {}
