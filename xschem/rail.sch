v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* rail.sch: RC supply filter for one leg
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS}
T {series resistor} -20 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -300 0 0 {name=R1 W=30 L=20 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=VDDL}
T {32 ohm, 32 mV drop at 1 mA} 60 -330 0 0 0.2 0.2 {}
T {MOS capacitor} 380 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MC1 L=10 W=10 nf=1 mult=512 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l4 lab=VDDL}
C {lab_pin.sym} 420 -270 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 420 -300 0 0 {name=l6 lab=VSS}
T {512 x 100 um2 of gate, 403 pF in inversion} 460 -330 0 0 0.2 0.2 {}
T {MIM capacitor over the MOS array} 780 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CM1 model=cap_mim_m3_1 W=25 L=25 MF=128 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l7 lab=VDDL}
C {lab_pin.sym} 800 -270 0 0 {name=l8 lab=VSS}
T {128 x 625 um2, 162 pF, pole 8.8 MHz with MC1} 860 -330 0 0 0.2 0.2 {}
T {Capacitor area is 0.087 mm2, 128 MIM tiles at 26 um pitch with the MOS gates beneath} -20 -120 0 0 0.2 0.2 {}
