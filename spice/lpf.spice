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

* C2p, vgp to outp, 16 pF
xc2p1   vgp  outp mim_unit
xc2p2   vgp  outp mim_unit
xc2p3   vgp  outp mim_unit
xc2p4   vgp  outp mim_unit
xc2p5   vgp  outp mim_unit
xc2p6   vgp  outp mim_unit
xc2p7   vgp  outp mim_unit
xc2p8   vgp  outp mim_unit
xc2p9   vgp  outp mim_unit
xc2p10  vgp  outp mim_unit
xc2p11  vgp  outp mim_unit
xc2p12  vgp  outp mim_unit
xc2p13  vgp  outp mim_unit
xc2p14  vgp  outp mim_unit
xc2p15  vgp  outp mim_unit
xc2p16  vgp  outp mim_unit

* C2n, vgn to outn, 16 pF
xc2n1   vgn  outn mim_unit
xc2n2   vgn  outn mim_unit
xc2n3   vgn  outn mim_unit
xc2n4   vgn  outn mim_unit
xc2n5   vgn  outn mim_unit
xc2n6   vgn  outn mim_unit
xc2n7   vgn  outn mim_unit
xc2n8   vgn  outn mim_unit
xc2n9   vgn  outn mim_unit
xc2n10  vgn  outn mim_unit
xc2n11  vgn  outn mim_unit
xc2n12  vgn  outn mim_unit
xc2n13  vgn  outn mim_unit
xc2n14  vgn  outn mim_unit
xc2n15  vgn  outn mim_unit
xc2n16  vgn  outn mim_unit

* Cx, xp to xn, 36 pF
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
xcx19  xp   xn   mim_unit
xcx20  xp   xn   mim_unit
xcx21  xp   xn   mim_unit
xcx22  xp   xn   mim_unit
xcx23  xp   xn   mim_unit
xcx24  xp   xn   mim_unit
xcx25  xp   xn   mim_unit
xcx26  xp   xn   mim_unit
xcx27  xp   xn   mim_unit
xcx28  xp   xn   mim_unit
xcx29  xp   xn   mim_unit
xcx30  xp   xn   mim_unit
xcx31  xp   xn   mim_unit
xcx32  xp   xn   mim_unit
xcx33  xp   xn   mim_unit
xcx34  xp   xn   mim_unit
xcx35  xp   xn   mim_unit
xcx36  xp   xn   mim_unit

.ends lpf_caps
