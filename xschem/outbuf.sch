v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* outbuf.sch: non-inverting route driver
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
T {predriver} -20 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=0.15 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {3x MN1 for even edges} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MN1 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -160 0 0 {name=l8 lab=VSS}
T {fanout 5 into MN2 and MP2} 60 -190 0 0 0.2 0.2 {}
T {route driver} 380 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2 L=0.15 W=30 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l9 lab=out}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDD}
T {3x MN2, far-end rise near fall} 460 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MN2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 0 {name=l13 lab=out}
C {lab_pin.sym} 380 -160 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 -130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -160 0 0 {name=l16 lab=VSS}
T {100 ps far-end edge into 80 ohm, 300 fF} 460 -190 0 0 0.2 0.2 {}
