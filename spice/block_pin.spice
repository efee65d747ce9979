* ------------------------------------------------------------------
* block_pin.spice: the block's clock pin, 100 fF
* ------------------------------------------------------------------

.subckt block_pin pin VSS

* MIM at the kit's 2 fF/um2 with its 0.15 um edge bias:
* (6.92 + 0.15)^2 um2 x 2 fF/um2 = 100 fF at tt
XC1 pin VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

.ends block_pin
