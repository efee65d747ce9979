* ------------------------------------------------------------------
* route.spice: shielded 1 mm met3 route as five pi sections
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
* The 200 fF total is split 40 fF a section, half at each end.
C0 a  VSS 20f
C1 n1 VSS 40f
C2 n2 VSS 40f
C3 n3 VSS 40f
C4 n4 VSS 40f
C5 b  VSS 20f

.ends route
