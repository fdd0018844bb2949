* ------------------------------------------------------------------------
* lpf.spice    op-amp of the MFB lowpass
* ------------------------------------------------------------------------

.subckt lpf vgp vgn outp outn ib pd vdd vss

* each half inverts from its virtual ground; the CMFB senses the outputs
xamp  vgn vgp outp outn outp outn ib pd vdd vss opamp_fd

.ends lpf
