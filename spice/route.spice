* ------------------------------------------------------------------
* route.spice: estimated wires of the loop
* ------------------------------------------------------------------

.subckt route a b VSS

* Series metal
* Each section is 200 um of met3, 0.6 um wide (16 ohm with the model
* width bias, 80 ohm in all at tt).
R1 a  n1 sky130_fd_pr__res_generic_m3 w=0.6 l=200
R2 n1 n2 sky130_fd_pr__res_generic_m3 w=0.6 l=200
R3 n2 n3 sky130_fd_pr__res_generic_m3 w=0.6 l=200
R4 n3 n4 sky130_fd_pr__res_generic_m3 w=0.6 l=200
R5 n4 b  sky130_fd_pr__res_generic_m3 w=0.6 l=200

* Shunt capacitance, wire estimate
* The line runs between met3 shields tied to VSS at 0.4 um spacing.
* Nominal metal3 rules of the SKY130 Magic technology file (extract
* section) give 74.0 aF/um / (0.40 + 0.40 um) = 92.5 aF/um to each
* shield, 12.37 aF/um2 x 0.6 um = 7.4 aF/um of area to substrate and
* 5.6 aF/um of the 40.99 aF/um edge fringe left by the shields, for
* 198 aF/um in all. A Magic extraction of a 100 um sample returns the same.
* The 200 fF total is split 40 fF a section, half at each end. The kit
* gives no corner for metal capacitance, so the estimate follows its
* field-oxide factor sw_fox_cap (0.81 at cap low, 1.19 at cap high).
.param section = {40f * sw_fox_cap}
C0 a  VSS {section / 2}
C1 n1 VSS {section}
C2 n2 VSS {section}
C3 n3 VSS {section}
C4 n4 VSS {section}
C5 b  VSS {section / 2}

.ends route

.subckt stub a b VSS

* 200 um of met2, 0.14 um wide, from the divider and detector to the
* controller's input cells: 1429 sq at the kit's 0.124 ohm/sq is 177 ohm.
* Nominal metal2 rules of the SKY130 Magic technology file give
* 17.5 aF/um2 x 28 um2 = 0.5 fF of area and 37.76 aF/um x 400 um = 15.1 fF
* of fringe, with no neighbour counted, so 16 fF split at both ends.
R1 a b sky130_fd_pr__res_generic_m2 w=0.14 l=200
C0 a VSS {8f * sw_fox_cap}
C1 b VSS {8f * sw_fox_cap}

.ends stub
