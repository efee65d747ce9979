v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* fine_load.sch: four-stage fine delay with 63 switched unit loads
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=code[5:0]}
C {opin.sym} -400 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
T {inverter stages} 0 -300 0 0 0.3 0.3 {}
T {The REF rise leaves in through MN0, MP1, MN2 and MPO, which set the leg difference. Their partners carry only the fall.} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l103 lab=node[1]}
C {lab_pin.sym} 20 0 0 1 {name=l104 lab=VDD}
T {twice the W/L of the n, for equal edges} 70 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN0 L=0.30 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l105 lab=node[1]}
C {lab_pin.sym} -20 200 0 0 {name=l106 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l108 lab=VSS}
T {carries the REF rise, so twice the W and L of the other edge for half its mismatch} 70 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.30 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l110 lab=node[1]}
C {lab_pin.sym} 320 30 0 1 {name=l111 lab=node[2]}
C {lab_pin.sym} 320 0 0 1 {name=l112 lab=VDD}
T {carries the REF rise, so twice the W and L of the other edge for half its mismatch} 370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l113 lab=node[2]}
C {lab_pin.sym} 280 200 0 0 {name=l114 lab=node[1]}
C {lab_pin.sym} 320 230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l116 lab=VSS}
T {carries only the fall} 370 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l118 lab=node[2]}
C {lab_pin.sym} 620 30 0 1 {name=l119 lab=node[3]}
C {lab_pin.sym} 620 0 0 1 {name=l120 lab=VDD}
T {twice the W/L of the n, for equal edges} 670 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2 L=0.30 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l121 lab=node[3]}
C {lab_pin.sym} 580 200 0 0 {name=l122 lab=node[2]}
C {lab_pin.sym} 620 230 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l124 lab=VSS}
T {carries the REF rise, so twice the W and L of the other edge for half its mismatch} 670 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPO L=0.30 W=6.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l126 lab=node[3]}
C {lab_pin.sym} 20 530 0 1 {name=l127 lab=out}
C {lab_pin.sym} 20 500 0 1 {name=l128 lab=VDD}
T {carries the REF rise, so twice the W and L of the other edge for half its mismatch, and drives the output buffer and the register clock} 70 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNO L=0.15 W=0.80 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l129 lab=out}
C {lab_pin.sym} -20 700 0 0 {name=l130 lab=node[3]}
C {lab_pin.sym} 20 730 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l132 lab=VSS}
T {carries only the fall, narrow so that the fall lags by about 40 ps and the high time at ff keeps 2 ns after a carry} 70 720 0 0 0.2 0.2 {}
T {unit loads, switch and MOS capacitor} 500 -300 0 0 0.3 0.3 {}
T {Bits 5 to 2 are spread evenly over the four nodes. A unit on a node that falls with REF adds little until many are on, most of all at ff, so bits 1 and 0 have capacitors of their own on node[2], which rises with REF.} 500 -250 0 0 0.2 0.2 {}
T {15 units on in} 500 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS0[14:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=in}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=code[5]*8,code[4]*4,code[3]*2,code[2]}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=plate_in[14:0]}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
T {minimum switch, small load when off} 570 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MC0[14:0] L=0.62 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=plate_in[14:0]}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=plate_in[14:0]}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=VSS}
T {gate on VDD keeps the channel inverted over the plate swing, so the unit changes little with corner. L = 0.62 sets the fine range at 2.5 of the largest coarse step at ss} 570 320 0 0 0.2 0.2 {}
T {15 units on node[1]} 1000 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS1[14:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=node[1]}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=code[5]*8,code[4]*4,code[3]*2,code[2]}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=plate_1[14:0]}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=VSS}
T {minimum switch, small load when off} 1070 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MC1[14:0] L=0.62 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l29 lab=plate_1[14:0]}
C {lab_pin.sym} 980 300 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1020 330 0 1 {name=l31 lab=plate_1[14:0]}
C {lab_pin.sym} 1020 300 0 1 {name=l32 lab=VSS}
T {gate on VDD keeps the channel inverted over the plate swing, so the unit changes little with corner} 1070 320 0 0 0.2 0.2 {}
T {17 units on node[2]} 1500 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MS2[16:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l33 lab=node[2]}
C {lab_pin.sym} 1480 0 0 0 {name=l34 lab=code[5]*8,code[4]*4,code[3]*2,code[2],code[1],code[0]}
C {lab_pin.sym} 1520 30 0 1 {name=l35 lab=plate_2[16:0]}
C {lab_pin.sym} 1520 0 0 1 {name=l36 lab=VSS}
T {minimum switch, small load when off} 1570 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MC2[16:2] L=0.62 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=plate_2[16:2]}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=plate_2[16:2]}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=VSS}
T {gate on VDD keeps the channel inverted over the plate swing, so the unit changes little with corner} 1570 320 0 0 0.2 0.2 {}
T {15 units on node[3]} 2000 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MS3[14:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=node[3]}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=code[5]*8,code[4]*4,code[3]*2,code[2]}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=plate_3[14:0]}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=VSS}
T {minimum switch, small load when off} 2070 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MC3[14:0] L=0.62 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=plate_3[14:0]}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=plate_3[14:0]}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VSS}
T {gate on VDD keeps the channel inverted over the plate swing, so the unit changes little with corner} 2070 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MCB1 L=0.70 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l49 lab=plate_2[1]}
C {lab_pin.sym} 1480 500 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1520 530 0 1 {name=l51 lab=plate_2[1]}
C {lab_pin.sym} 1520 500 0 1 {name=l52 lab=VSS}
T {bit 1, weighs as much as half a unit on each of the four nodes} 1570 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MCB0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l53 lab=plate_2[0]}
C {lab_pin.sym} 1480 700 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1520 730 0 1 {name=l55 lab=plate_2[0]}
C {lab_pin.sym} 1520 700 0 1 {name=l56 lab=VSS}
T {bit 0, minimum capacitor, whose switch gives most of its weight} 1570 720 0 0 0.2 0.2 {}
