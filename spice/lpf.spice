* ------------------------------------------------------------------------
* lpf.spice    op-amp and capacitors of the MFB lowpass
* ------------------------------------------------------------------------

.subckt lpf xp xn vgp vgn outp outn ib pd vdd vss

* each half inverts from its virtual ground
xamp  vgn vgp outp outn ib pd vdd vss opamp_fd
xcap  xp  xn  vgp  vgn  outp outn     lpf_caps

.ends lpf

* ------------------------------------------------------------------------
* capacitors, 1 pF MIM units
* ------------------------------------------------------------------------
.subckt lpf_caps xp xn vgp vgn outp outn

* C2p, vgp to outp, 8 pF
xc2p1   vgp  outp mim_unit
xc2p2   vgp  outp mim_unit
xc2p3   vgp  outp mim_unit
xc2p4   vgp  outp mim_unit
xc2p5   vgp  outp mim_unit
xc2p6   vgp  outp mim_unit
xc2p7   vgp  outp mim_unit
xc2p8   vgp  outp mim_unit

* C2n, vgn to outn, 8 pF
xc2n1   vgn  outn mim_unit
xc2n2   vgn  outn mim_unit
xc2n3   vgn  outn mim_unit
xc2n4   vgn  outn mim_unit
xc2n5   vgn  outn mim_unit
xc2n6   vgn  outn mim_unit
xc2n7   vgn  outn mim_unit
xc2n8   vgn  outn mim_unit

* Cx, xp to xn, 18 pF
xcx1   xp   xn   mim_unit
xcx2   xp   xn   mim_unit
xcx3   xp   xn   mim_unit
xcx4   xp   xn   mim_unit
xcx5   xp   xn   mim_unit
xcx6   xp   xn   mim_unit
xcx7   xp   xn   mim_unit
xcx8   xp   xn   mim_unit
xcx9   xp   xn   mim_unit
xcx10  xp   xn   mim_unit
xcx11  xp   xn   mim_unit
xcx12  xp   xn   mim_unit
xcx13  xp   xn   mim_unit
xcx14  xp   xn   mim_unit
xcx15  xp   xn   mim_unit
xcx16  xp   xn   mim_unit
xcx17  xp   xn   mim_unit
xcx18  xp   xn   mim_unit

.ends lpf_caps
