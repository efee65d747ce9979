v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* coarse_line.sch: 64-stage coarse delay line with taps
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -160 0 0 {name=p2 lab=tap[63:0]}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
T {first inverter sets the stage delay} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1[63:0] L=0.30 W=2.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tap[62:0],in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=half[63:0]}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W 2.20 so that the fall keeps pace with the long pull-down at tt} 70 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1[63:0] L=0.60 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=half[63:0]}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=tap[62:0],in}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {four times the minimum area at W/L 1.4, so its threshold mismatch no longer sets the leg difference} 70 220 0 0 0.2 0.2 {}
T {second inverter drives the tap} 500 -300 0 0 0.3 0.3 {}
T {A pair gives about 178 ps a stage at tt and 235 ps at ss with the tap load, so the second inverter is at minimum length.} 500 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP2[63:0] L=0.15 W=1.30 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=half[63:0]}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=tap[63:0]}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
T {minimum length, drives the tap, the next stage and its multiplexer leaf} 570 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MN2[63:0] L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=tap[63:0]}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=half[63:0]}
C {lab_pin.sym} 520 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=VSS}
T {minimum length, drives the tap, the next stage and its multiplexer leaf} 570 220 0 0 0.2 0.2 {}
C {capa.sym} 1000 100 0 0 {name=CW[63:0] m=1 value=2f}
C {lab_pin.sym} 1000 70 0 1 {name=l17 lab=tap[63:0]}
C {lab_pin.sym} 1000 130 0 1 {name=l18 lab=VSS}
T {wire estimate, tap to mux leaf} 1040 110 0 0 0.2 0.2 {}
T {end load} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPD L=0.30 W=2.20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l20 lab=tap[63]}
C {lab_pin.sym} 20 530 0 1 {name=l21 lab=end_load}
C {lab_pin.sym} 20 500 0 1 {name=l22 lab=VDD}
T {end load, so tap 63 sees a next stage like every tap} 70 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MND L=0.60 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l23 lab=end_load}
C {lab_pin.sym} -20 700 0 0 {name=l24 lab=tap[63]}
C {lab_pin.sym} 20 730 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l26 lab=VSS}
T {end load, so tap 63 sees a next stage like every tap} 70 720 0 0 0.2 0.2 {}
