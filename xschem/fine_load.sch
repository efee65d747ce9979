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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP[2:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=node[2:1],in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=node[3:1]}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {twice the n width for equal edges} 70 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN[2:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=node[3:1]}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=node[2:1],in}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {sets the delay a unit load adds} 70 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPO L=0.15 W=3.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=node[3]}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=out}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=VDD}
T {drives the output buffer and the register clock} 70 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNO L=0.15 W=1.50 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l13 lab=out}
C {lab_pin.sym} -20 700 0 0 {name=l14 lab=node[3]}
C {lab_pin.sym} 20 730 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l16 lab=VSS}
T {drives the output buffer and the register clock} 70 720 0 0 0.2 0.2 {}
T {unit loads, switch and MOS capacitor} 500 -300 0 0 0.3 0.3 {}
T {Bits 5 to 2 are spread evenly over the four nodes. A unit on node[2] adds about twice the delay of one on the other nodes, so bit 1 takes node[1] and node[2] and bit 0 sits on node[3].} 500 -250 0 0 0.2 0.2 {}
T {15 units on in} 500 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS0[14:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=in}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=code[5]*8,code[4]*4,code[3]*2,code[2]}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=plate_in[14:0]}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
T {minimum switch, small load when off} 570 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MC0[14:0] L=0.37 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=plate_in[14:0]}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=plate_in[14:0]}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=VSS}
T {gate on VDD keeps the channel inverted over the plate swing, so the unit changes little with corner} 570 320 0 0 0.2 0.2 {}
T {16 units on node[1]} 1000 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS1[15:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=node[1]}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=code[5]*8,code[4]*4,code[3]*2,code[2],code[1]}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=plate_1[15:0]}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=VSS}
T {minimum switch, small load when off} 1070 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MC1[15:0] L=0.37 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l29 lab=plate_1[15:0]}
C {lab_pin.sym} 980 300 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1020 330 0 1 {name=l31 lab=plate_1[15:0]}
C {lab_pin.sym} 1020 300 0 1 {name=l32 lab=VSS}
T {gate on VDD keeps the channel inverted over the plate swing, so the unit changes little with corner} 1070 320 0 0 0.2 0.2 {}
T {16 units on node[2]} 1500 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MS2[15:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l33 lab=node[2]}
C {lab_pin.sym} 1480 0 0 0 {name=l34 lab=code[5]*8,code[4]*4,code[3]*2,code[2],code[1]}
C {lab_pin.sym} 1520 30 0 1 {name=l35 lab=plate_2[15:0]}
C {lab_pin.sym} 1520 0 0 1 {name=l36 lab=VSS}
T {minimum switch, small load when off} 1570 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MC2[15:0] L=0.37 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=plate_2[15:0]}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=plate_2[15:0]}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=VSS}
T {gate on VDD keeps the channel inverted over the plate swing, so the unit changes little with corner} 1570 320 0 0 0.2 0.2 {}
T {16 units on node[3]} 2000 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MS3[15:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=node[3]}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=code[5]*8,code[4]*4,code[3]*2,code[2],code[0]}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=plate_3[15:0]}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=VSS}
T {minimum switch, small load when off} 2070 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MC3[15:0] L=0.37 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=plate_3[15:0]}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=plate_3[15:0]}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VSS}
T {gate on VDD keeps the channel inverted over the plate swing, so the unit changes little with corner} 2070 320 0 0 0.2 0.2 {}
