* ------------------------------------------------------------------------
* mim_unit.spice    1 pF MIM unit of the capacitor array
* ------------------------------------------------------------------------

* A 22.21 um square gives (22.21 + 0.15)^2 x 2 fF/um2 = 1.00 pF at tt, where
* 0.15 um is the kit's edge term sw_cap_mim_dw. The model bench measures
* the unit alone through this subcircuit.
.subckt mim_unit top bot side=22.21

xc    top   bot   sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

.ends mim_unit
