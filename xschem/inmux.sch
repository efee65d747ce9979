v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* inmux.sch: non-inverting NAND-NAND clock mux
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=sel}
C {opin.sym} -400 -180 0 0 {name=p4 lab=y}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {select inverter} -220 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l1 lab=selb}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=sel}
C {lab_pin.sym} -180 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -300 0 0 {name=l4 lab=VDD}
T {sel is static, small} -140 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -210 0 0 {name=l5 lab=selb}
C {lab_pin.sym} -220 -180 0 0 {name=l6 lab=sel}
C {lab_pin.sym} -180 -150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -180 -180 0 0 {name=l8 lab=VSS}
T {sel is static, minimum} -140 -210 0 0 0.2 0.2 {}
T {a side, open when sel = 0} 180 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP1 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l9 lab=na}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=a}
C {lab_pin.sym} 220 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -300 0 0 {name=l12 lab=VDD}
T {1.5x MN1 for even edges} 260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=MP2 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l13 lab=na}
C {lab_pin.sym} 180 -180 0 0 {name=l14 lab=selb}
C {lab_pin.sym} 220 -210 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -180 0 0 {name=l16 lab=VDD}
T {same as MP1} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MN1 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l17 lab=na}
C {lab_pin.sym} 180 -60 0 0 {name=l18 lab=a}
C {lab_pin.sym} 220 -30 0 0 {name=l19 lab=na_x}
C {lab_pin.sym} 220 -60 0 0 {name=l20 lab=VSS}
T {top of stack, 80 ps a to y} 260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l21 lab=na_x}
C {lab_pin.sym} 180 60 0 0 {name=l22 lab=selb}
C {lab_pin.sym} 220 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=l24 lab=VSS}
T {same as MN1} 260 30 0 0 0.2 0.2 {}
T {b side, open when sel = 1} 580 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP3 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=b}
C {lab_pin.sym} 620 -330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l28 lab=VDD}
T {as MP1, equal load on a and b} 660 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=MP4 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 580 -180 0 0 {name=l30 lab=sel}
C {lab_pin.sym} 620 -210 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -180 0 0 {name=l32 lab=VDD}
T {same as MP3} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MN3 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 580 -60 0 0 {name=l34 lab=b}
C {lab_pin.sym} 620 -30 0 0 {name=l35 lab=nb_x}
C {lab_pin.sym} 620 -60 0 0 {name=l36 lab=VSS}
T {as MN1, equal load on a and b} 660 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN4 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l37 lab=nb_x}
C {lab_pin.sym} 580 60 0 0 {name=l38 lab=sel}
C {lab_pin.sym} 620 90 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=l40 lab=VSS}
T {same as MN3} 660 30 0 0 0.2 0.2 {}
T {output NAND} 980 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP5 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l41 lab=y}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=na}
C {lab_pin.sym} 1020 -330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -300 0 0 {name=l44 lab=VDD}
T {drives first coarse stage, about 10 fF} 1060 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -180 0 0 {name=MP6 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 0 {name=l45 lab=y}
C {lab_pin.sym} 980 -180 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1020 -210 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 -180 0 0 {name=l48 lab=VDD}
T {same as MP5} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MN5 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l49 lab=y}
C {lab_pin.sym} 980 -60 0 0 {name=l50 lab=na}
C {lab_pin.sym} 1020 -30 0 0 {name=l51 lab=y_x}
C {lab_pin.sym} 1020 -60 0 0 {name=l52 lab=VSS}
T {a path on top of stack} 1060 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MN6 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l53 lab=y_x}
C {lab_pin.sym} 980 60 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 1020 90 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 60 0 0 {name=l56 lab=VSS}
T {same as MN5} 1060 30 0 0 0.2 0.2 {}
