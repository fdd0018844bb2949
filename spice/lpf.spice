* ------------------------------------------------------------------------
* lpf.spice    op-amp of the MFB lowpass
* ------------------------------------------------------------------------

.subckt lpf vgp vgn outp outn ib pd vdd vss

* each half inverts from its virtual ground
xamp  vgn vgp outp outn ib pd vdd vss opamp_fd

.ends lpf
