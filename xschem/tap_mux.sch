v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* tap_mux.sch: 64:1 tap selector, Gray-ordered binary tree
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=tap[63:0]}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=sel[5:0]}
C {opin.sym} -400 -120 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
T {select complements} -1600 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1600 200 0 0 {name=MPS[0] L=0.15 W=7.56 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1580 170 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -1620 200 0 0 {name=l154 lab=sel[0]}
C {lab_pin.sym} -1580 230 0 1 {name=l155 lab=sel_b[0]}
C {lab_pin.sym} -1580 200 0 1 {name=l156 lab=VDD}
T {drives 64 enable gates, about 80 fF at tt} -1530 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1600 400 0 0 {name=MNS[0] L=0.15 W=3.78 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1580 370 0 1 {name=l157 lab=sel_b[0]}
C {lab_pin.sym} -1620 400 0 0 {name=l158 lab=sel[0]}
C {lab_pin.sym} -1580 430 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} -1580 400 0 1 {name=l160 lab=VSS}
T {drives 64 enable gates, about 80 fF at tt} -1530 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 200 0 0 {name=MPS[1] L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 170 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} -1220 200 0 0 {name=l162 lab=sel[1]}
C {lab_pin.sym} -1180 230 0 1 {name=l163 lab=sel_b[1]}
C {lab_pin.sym} -1180 200 0 1 {name=l164 lab=VDD}
T {drives 32 pass gates, about 42 fF at tt} -1130 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 400 0 0 {name=MNS[1] L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 370 0 1 {name=l165 lab=sel_b[1]}
C {lab_pin.sym} -1220 400 0 0 {name=l166 lab=sel[1]}
C {lab_pin.sym} -1180 430 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} -1180 400 0 1 {name=l168 lab=VSS}
T {drives 32 pass gates, about 42 fF at tt} -1130 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 200 0 0 {name=MPS[2] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 170 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} -820 200 0 0 {name=l170 lab=sel[2]}
C {lab_pin.sym} -780 230 0 1 {name=l171 lab=sel_b[2]}
C {lab_pin.sym} -780 200 0 1 {name=l172 lab=VDD}
T {drives 16 pass gates, about 21 fF at tt} -730 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 400 0 0 {name=MNS[2] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 370 0 1 {name=l173 lab=sel_b[2]}
C {lab_pin.sym} -820 400 0 0 {name=l174 lab=sel[2]}
C {lab_pin.sym} -780 430 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} -780 400 0 1 {name=l176 lab=VSS}
T {drives 16 pass gates, about 21 fF at tt} -730 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 200 0 0 {name=MPS[5:3] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} -420 200 0 0 {name=l178 lab=sel[5:3]}
C {lab_pin.sym} -380 230 0 1 {name=l179 lab=sel_b[5:3]}
C {lab_pin.sym} -380 200 0 1 {name=l180 lab=VDD}
T {drives 8 pass gates or fewer, up to 11 fF at tt} -330 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=MNS[5:3] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l181 lab=sel_b[5:3]}
C {lab_pin.sym} -420 400 0 0 {name=l182 lab=sel[5:3]}
C {lab_pin.sym} -380 430 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} -380 400 0 1 {name=l184 lab=VSS}
T {drives 8 pass gates or fewer, up to 11 fF at tt} -330 420 0 0 0.2 0.2 {}
T {level 0, select bit 0} 400 -300 0 0 0.3 0.3 {}
T {Leaf position p carries tap k with p = k ^ (k >> 1), so one coarse step changes one select bit.} 400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPDA[31:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=tap[43],tap[40],tap[44],tap[47],tap[36],tap[39],tap[35],tap[32],tap[52],tap[55],tap[51],tap[48],tap[59],tap[56],tap[60],tap[63],tap[20],tap[23],tap[19],tap[16],tap[27],tap[24],tap[28],tap[31],tap[11],tap[8],tap[12],tap[15],tap[4],tap[7],tap[3],tap[0]}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=pull_up_a[31:0]}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {leaf per tap, isolates the tap from the pass gates} 470 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPEA[31:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=pull_up_a[31:0]}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=sel[0]}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=level0[31:0]}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VDD}
T {leaf per tap, isolates the tap from the pass gates} 470 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNEA[31:0] L=0.15 W=1.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l17 lab=level0[31:0]}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=sel_b[0]}
C {lab_pin.sym} 420 430 0 1 {name=l19 lab=pull_down_a[31:0]}
C {lab_pin.sym} 420 400 0 1 {name=l20 lab=VSS}
T {leaf per tap, carries the tap rise, so twice the minimum-stack width for matching} 470 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNDA[31:0] L=0.15 W=1.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=pull_down_a[31:0]}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=tap[43],tap[40],tap[44],tap[47],tap[36],tap[39],tap[35],tap[32],tap[52],tap[55],tap[51],tap[48],tap[59],tap[56],tap[60],tap[63],tap[20],tap[23],tap[19],tap[16],tap[27],tap[24],tap[28],tap[31],tap[11],tap[8],tap[12],tap[15],tap[4],tap[7],tap[3],tap[0]}
C {lab_pin.sym} 420 630 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=VSS}
T {leaf per tap, carries the tap rise, so twice the minimum-stack width for matching} 470 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MPDB[31:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 830 0 0 0 {name=l26 lab=tap[42],tap[41],tap[45],tap[46],tap[37],tap[38],tap[34],tap[33],tap[53],tap[54],tap[50],tap[49],tap[58],tap[57],tap[61],tap[62],tap[21],tap[22],tap[18],tap[17],tap[26],tap[25],tap[29],tap[30],tap[10],tap[9],tap[13],tap[14],tap[5],tap[6],tap[2],tap[1]}
C {lab_pin.sym} 870 30 0 1 {name=l27 lab=pull_up_b[31:0]}
C {lab_pin.sym} 870 0 0 1 {name=l28 lab=VDD}
T {leaf per tap, isolates the tap from the pass gates} 920 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 200 0 0 {name=MPEB[31:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l29 lab=pull_up_b[31:0]}
C {lab_pin.sym} 830 200 0 0 {name=l30 lab=sel_b[0]}
C {lab_pin.sym} 870 230 0 1 {name=l31 lab=level0[31:0]}
C {lab_pin.sym} 870 200 0 1 {name=l32 lab=VDD}
T {leaf per tap, isolates the tap from the pass gates} 920 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 400 0 0 {name=MNEB[31:0] L=0.15 W=1.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 370 0 1 {name=l33 lab=level0[31:0]}
C {lab_pin.sym} 830 400 0 0 {name=l34 lab=sel[0]}
C {lab_pin.sym} 870 430 0 1 {name=l35 lab=pull_down_b[31:0]}
C {lab_pin.sym} 870 400 0 1 {name=l36 lab=VSS}
T {leaf per tap, carries the tap rise, so twice the minimum-stack width for matching} 920 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 600 0 0 {name=MNDB[31:0] L=0.15 W=1.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 570 0 1 {name=l37 lab=pull_down_b[31:0]}
C {lab_pin.sym} 830 600 0 0 {name=l38 lab=tap[42],tap[41],tap[45],tap[46],tap[37],tap[38],tap[34],tap[33],tap[53],tap[54],tap[50],tap[49],tap[58],tap[57],tap[61],tap[62],tap[21],tap[22],tap[18],tap[17],tap[26],tap[25],tap[29],tap[30],tap[10],tap[9],tap[13],tap[14],tap[5],tap[6],tap[2],tap[1]}
C {lab_pin.sym} 870 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 870 600 0 1 {name=l40 lab=VSS}
T {leaf per tap, carries the tap rise, so twice the minimum-stack width for matching} 920 620 0 0 0.2 0.2 {}
T {level 1, select bit 1} 1400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNTA1[15:0] L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 lab=level1[15:0]}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=sel_b[1]}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=level0[30:0:2]}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=VSS}
T {pass gate, p twice n for the rising edge} 1470 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MPTA1[15:0] L=0.15 W=2.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l45 lab=level0[30:0:2]}
C {lab_pin.sym} 1380 300 0 0 {name=l46 lab=sel[1]}
C {lab_pin.sym} 1420 330 0 1 {name=l47 lab=level1[15:0]}
C {lab_pin.sym} 1420 300 0 1 {name=l48 lab=VDD}
T {pass gate, p twice n for the rising edge} 1470 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNTB1[15:0] L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l49 lab=level1[15:0]}
C {lab_pin.sym} 1680 0 0 0 {name=l50 lab=sel[1]}
C {lab_pin.sym} 1720 30 0 1 {name=l51 lab=level0[31:1:2]}
C {lab_pin.sym} 1720 0 0 1 {name=l52 lab=VSS}
T {pass gate, p twice n for the rising edge} 1770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=MPTB1[15:0] L=0.15 W=2.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l53 lab=level0[31:1:2]}
C {lab_pin.sym} 1680 300 0 0 {name=l54 lab=sel_b[1]}
C {lab_pin.sym} 1720 330 0 1 {name=l55 lab=level1[15:0]}
C {lab_pin.sym} 1720 300 0 1 {name=l56 lab=VDD}
T {pass gate, p twice n for the rising edge} 1770 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MPR1[15:0] L=0.15 W=2.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1680 600 0 0 {name=l58 lab=level1[15:0]}
C {lab_pin.sym} 1720 630 0 1 {name=l59 lab=restored1[15:0]}
C {lab_pin.sym} 1720 600 0 1 {name=l60 lab=VDD}
T {restores after one pass gate} 1770 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=MNR1[15:0] L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 730 0 1 {name=l61 lab=restored1[15:0]}
C {lab_pin.sym} 1680 760 0 0 {name=l62 lab=level1[15:0]}
C {lab_pin.sym} 1720 790 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1720 760 0 1 {name=l64 lab=VSS}
T {restores after one pass gate} 1770 780 0 0 0.2 0.2 {}
T {level 2, select bit 2} 2400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNTA2[7:0] L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l65 lab=level2[7:0]}
C {lab_pin.sym} 2380 0 0 0 {name=l66 lab=sel_b[2]}
C {lab_pin.sym} 2420 30 0 1 {name=l67 lab=restored1[14:0:2]}
C {lab_pin.sym} 2420 0 0 1 {name=l68 lab=VSS}
T {pass gate, first of two in series} 2470 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPTA2[7:0] L=0.15 W=2.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l69 lab=restored1[14:0:2]}
C {lab_pin.sym} 2380 300 0 0 {name=l70 lab=sel[2]}
C {lab_pin.sym} 2420 330 0 1 {name=l71 lab=level2[7:0]}
C {lab_pin.sym} 2420 300 0 1 {name=l72 lab=VDD}
T {pass gate, first of two in series} 2470 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MNTB2[7:0] L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l73 lab=level2[7:0]}
C {lab_pin.sym} 2680 0 0 0 {name=l74 lab=sel[2]}
C {lab_pin.sym} 2720 30 0 1 {name=l75 lab=restored1[15:1:2]}
C {lab_pin.sym} 2720 0 0 1 {name=l76 lab=VSS}
T {pass gate, first of two in series} 2770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MPTB2[7:0] L=0.15 W=2.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l77 lab=restored1[15:1:2]}
C {lab_pin.sym} 2680 300 0 0 {name=l78 lab=sel_b[2]}
C {lab_pin.sym} 2720 330 0 1 {name=l79 lab=level2[7:0]}
C {lab_pin.sym} 2720 300 0 1 {name=l80 lab=VDD}
T {pass gate, first of two in series} 2770 320 0 0 0.2 0.2 {}
C {capa.sym} 3100 100 0 0 {name=CW2[7:0] m=1 value=3f}
C {lab_pin.sym} 3100 70 0 1 {name=l81 lab=level2[7:0]}
C {lab_pin.sym} 3100 130 0 1 {name=l82 lab=VSS}
T {wire estimate, 20 um} 3140 110 0 0 0.2 0.2 {}
T {level 3, select bit 3} 3400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MNTA3[3:0] L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l83 lab=level3[3:0]}
C {lab_pin.sym} 3380 0 0 0 {name=l84 lab=sel_b[3]}
C {lab_pin.sym} 3420 30 0 1 {name=l85 lab=level2[6:0:2]}
C {lab_pin.sym} 3420 0 0 1 {name=l86 lab=VSS}
T {pass gate, second of two in series} 3470 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 300 0 0 {name=MPTA3[3:0] L=0.15 W=2.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 270 0 1 {name=l87 lab=level2[6:0:2]}
C {lab_pin.sym} 3380 300 0 0 {name=l88 lab=sel[3]}
C {lab_pin.sym} 3420 330 0 1 {name=l89 lab=level3[3:0]}
C {lab_pin.sym} 3420 300 0 1 {name=l90 lab=VDD}
T {pass gate, second of two in series} 3470 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=MNTB3[3:0] L=0.15 W=1.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 1 {name=l91 lab=level3[3:0]}
C {lab_pin.sym} 3680 0 0 0 {name=l92 lab=sel[3]}
C {lab_pin.sym} 3720 30 0 1 {name=l93 lab=level2[7:1:2]}
C {lab_pin.sym} 3720 0 0 1 {name=l94 lab=VSS}
T {pass gate, second of two in series} 3770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 300 0 0 {name=MPTB3[3:0] L=0.15 W=2.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 270 0 1 {name=l95 lab=level2[7:1:2]}
C {lab_pin.sym} 3680 300 0 0 {name=l96 lab=sel_b[3]}
C {lab_pin.sym} 3720 330 0 1 {name=l97 lab=level3[3:0]}
C {lab_pin.sym} 3720 300 0 1 {name=l98 lab=VDD}
T {pass gate, second of two in series} 3770 320 0 0 0.2 0.2 {}
C {capa.sym} 4100 100 0 0 {name=CW3[3:0] m=1 value=5f}
C {lab_pin.sym} 4100 70 0 1 {name=l99 lab=level3[3:0]}
C {lab_pin.sym} 4100 130 0 1 {name=l100 lab=VSS}
T {wire estimate, 40 um} 4140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 600 0 0 {name=MPR3[3:0] L=0.15 W=3.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 570 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 3680 600 0 0 {name=l102 lab=level3[3:0]}
C {lab_pin.sym} 3720 630 0 1 {name=l103 lab=restored3[3:0]}
C {lab_pin.sym} 3720 600 0 1 {name=l104 lab=VDD}
T {drives two pass gates and 13 fF of wire} 3770 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 760 0 0 {name=MNR3[3:0] L=0.15 W=1.50 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 730 0 1 {name=l105 lab=restored3[3:0]}
C {lab_pin.sym} 3680 760 0 0 {name=l106 lab=level3[3:0]}
C {lab_pin.sym} 3720 790 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3720 760 0 1 {name=l108 lab=VSS}
T {drives two pass gates and 13 fF of wire} 3770 780 0 0 0.2 0.2 {}
T {level 4, select bit 4} 4400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=MNTA4[1:0] L=0.15 W=1.50 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l109 lab=level4[1:0]}
C {lab_pin.sym} 4380 0 0 0 {name=l110 lab=sel_b[4]}
C {lab_pin.sym} 4420 30 0 1 {name=l111 lab=restored3[2:0:2]}
C {lab_pin.sym} 4420 0 0 1 {name=l112 lab=VSS}
T {pass gate, first of two, wider for the wire} 4470 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 300 0 0 {name=MPTA4[1:0] L=0.15 W=3.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 270 0 1 {name=l113 lab=restored3[2:0:2]}
C {lab_pin.sym} 4380 300 0 0 {name=l114 lab=sel[4]}
C {lab_pin.sym} 4420 330 0 1 {name=l115 lab=level4[1:0]}
C {lab_pin.sym} 4420 300 0 1 {name=l116 lab=VDD}
T {pass gate, first of two, wider for the wire} 4470 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 0 0 0 {name=MNTB4[1:0] L=0.15 W=1.50 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -30 0 1 {name=l117 lab=level4[1:0]}
C {lab_pin.sym} 4680 0 0 0 {name=l118 lab=sel[4]}
C {lab_pin.sym} 4720 30 0 1 {name=l119 lab=restored3[3:1:2]}
C {lab_pin.sym} 4720 0 0 1 {name=l120 lab=VSS}
T {pass gate, first of two, wider for the wire} 4770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 300 0 0 {name=MPTB4[1:0] L=0.15 W=3.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 270 0 1 {name=l121 lab=restored3[3:1:2]}
C {lab_pin.sym} 4680 300 0 0 {name=l122 lab=sel_b[4]}
C {lab_pin.sym} 4720 330 0 1 {name=l123 lab=level4[1:0]}
C {lab_pin.sym} 4720 300 0 1 {name=l124 lab=VDD}
T {pass gate, first of two, wider for the wire} 4770 320 0 0 0.2 0.2 {}
C {capa.sym} 5100 100 0 0 {name=CW4[1:0] m=1 value=8f}
C {lab_pin.sym} 5100 70 0 1 {name=l125 lab=level4[1:0]}
C {lab_pin.sym} 5100 130 0 1 {name=l126 lab=VSS}
T {wire estimate, 80 um} 5140 110 0 0 0.2 0.2 {}
T {level 5, select bit 5} 5400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 0 0 0 {name=MNTA5 L=0.15 W=1.50 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l127 lab=level5}
C {lab_pin.sym} 5380 0 0 0 {name=l128 lab=sel_b[5]}
C {lab_pin.sym} 5420 30 0 1 {name=l129 lab=level4[0:0:2]}
C {lab_pin.sym} 5420 0 0 1 {name=l130 lab=VSS}
T {pass gate, second of two, wider for the wire} 5470 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 300 0 0 {name=MPTA5 L=0.15 W=3.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 270 0 1 {name=l131 lab=level4[0:0:2]}
C {lab_pin.sym} 5380 300 0 0 {name=l132 lab=sel[5]}
C {lab_pin.sym} 5420 330 0 1 {name=l133 lab=level5}
C {lab_pin.sym} 5420 300 0 1 {name=l134 lab=VDD}
T {pass gate, second of two, wider for the wire} 5470 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 0 0 0 {name=MNTB5 L=0.15 W=1.50 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 -30 0 1 {name=l135 lab=level5}
C {lab_pin.sym} 5680 0 0 0 {name=l136 lab=sel[5]}
C {lab_pin.sym} 5720 30 0 1 {name=l137 lab=level4[1:1:2]}
C {lab_pin.sym} 5720 0 0 1 {name=l138 lab=VSS}
T {pass gate, second of two, wider for the wire} 5770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 300 0 0 {name=MPTB5 L=0.15 W=3.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 270 0 1 {name=l139 lab=level4[1:1:2]}
C {lab_pin.sym} 5680 300 0 0 {name=l140 lab=sel_b[5]}
C {lab_pin.sym} 5720 330 0 1 {name=l141 lab=level5}
C {lab_pin.sym} 5720 300 0 1 {name=l142 lab=VDD}
T {pass gate, second of two, wider for the wire} 5770 320 0 0 0.2 0.2 {}
C {capa.sym} 6100 100 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 6100 70 0 1 {name=l143 lab=level5}
C {lab_pin.sym} 6100 130 0 1 {name=l144 lab=VSS}
T {wire estimate, 40 um} 6140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 600 0 0 {name=MPR5 L=0.15 W=6.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 570 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 5680 600 0 0 {name=l146 lab=level5}
C {lab_pin.sym} 5720 630 0 1 {name=l147 lab=y}
C {lab_pin.sym} 5720 600 0 1 {name=l148 lab=VDD}
T {drives the fine section input and its 15 unit loads} 5770 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 760 0 0 {name=MNR5 L=0.15 W=3.00 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 730 0 1 {name=l149 lab=y}
C {lab_pin.sym} 5680 760 0 0 {name=l150 lab=level5}
C {lab_pin.sym} 5720 790 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 5720 760 0 1 {name=l152 lab=VSS}
T {drives the fine section input and its 15 unit loads} 5770 780 0 0 0.2 0.2 {}
