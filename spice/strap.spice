* ------------------------------------------------------------------
* strap.spice: supply strap, 1 mm of met4
* ------------------------------------------------------------------

.subckt strap a b

* 1 mm of met4, 10 um wide: 100 sq at the kit's 0.046 ohm/sq, 4.6 ohm
* at tt, following the corner's resistance and temperature
R1 a b sky130_fd_pr__res_generic_m4 w=10 l=1000

.ends strap
