* ------------------------------------------------------------------------
* opamp_loop.sp    filter loop of the drawn op-amp alone
* ------------------------------------------------------------------------
* The macro's loop bench with the bias block, the capacitor array and the
* banks as schematics, so that only the op-amp is drawn and extracted.
.include spice/bias.spice
.include spice/cap_core.spice
.include spice/rbank.spice
.include benches/loop.sp
.end
