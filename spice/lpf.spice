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
* A 22.21 um square gives (22.21 + 0.15)^2 x 2 fF/um2 = 1.00 pF at tt,
* where 0.15 um is the kit's edge term sw_cap_mim_dw.
.subckt lpf_caps xp xn vgp vgn outp outn

* C2p, vgp to outp, 8 pF
xc2p1   vgp  outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p2   vgp  outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p3   vgp  outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p4   vgp  outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p5   vgp  outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p6   vgp  outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p7   vgp  outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p8   vgp  outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* C2n, vgn to outn, 8 pF
xc2n1   vgn  outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n2   vgn  outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n3   vgn  outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n4   vgn  outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n5   vgn  outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n6   vgn  outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n7   vgn  outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n8   vgn  outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Cx, xp to xn, 18 pF
xcx1   xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx2   xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx3   xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx4   xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx5   xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx6   xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx7   xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx8   xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx9   xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx10  xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx11  xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx12  xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx13  xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx14  xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx15  xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx16  xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx17  xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcx18  xp   xn   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends lpf_caps
