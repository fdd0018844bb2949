* ------------------------------------------------------------------------
* cap_core.spice    the filter's C2p, C2n, Cx and the replica's Crep, one array
* ------------------------------------------------------------------------
* Every capacitor is made of the 1 pF MIM unit: a 22.21 um square gives
* (22.21 + 0.15)^2 x 2 fF/um2 = 1.00 pF at tt, where 0.15 um is the kit's edge
* term. The top plate (capm, met4) comes first, the bottom plate (met3) second.
* Each bottom plate sits on the low-impedance side of its capacitor, since the
* met3 plate carries the capacitance to the substrate: C2's on the op-amp
* output, Crep's on vss, Cx's on xp for half its units and on xn for the other
* half, so that both X nodes carry the same. The drawn array adds a ring of
* dummy units with both plates on vss, which LVS drops as shorted devices.

.subckt cap_core xp xn vgp vgn outp outn vrep vss

* C2p, vgp to outp, 16 pF
xc2p1     vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p2     vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p3     vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p4     vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p5     vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p6     vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p7     vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p8     vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p9     vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p10    vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p11    vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p12    vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p13    vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p14    vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p15    vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p16    vgp   outp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* C2n, vgn to outn, 16 pF
xc2n1     vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n2     vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n3     vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n4     vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n5     vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n6     vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n7     vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n8     vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n9     vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n10    vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n11    vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n12    vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n13    vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n14    vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n15    vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n16    vgn   outn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Cx, xp to xn, 36 pF: 18 units with the bottom plate on xn
xcxa1     xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa2     xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa3     xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa4     xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa5     xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa6     xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa7     xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa8     xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa9     xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa10    xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa11    xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa12    xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa13    xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa14    xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa15    xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa16    xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa17    xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxa18    xp    xn    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* and 18 with the bottom plate on xp
xcxb1     xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb2     xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb3     xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb4     xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb5     xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb6     xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb7     xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb8     xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb9     xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb10    xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb11    xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb12    xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb13    xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb14    xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb15    xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb16    xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb17    xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcxb18    xn    xp    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Crep, vrep to vss, 148 pF. With the bank, its dummies, the discharge
* switch and the comparator input the node holds about 152 pF.
* Trim the count here and in layout/cap_core.py together.
xcrep1    vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep2    vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep3    vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep4    vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep5    vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep6    vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep7    vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep8    vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep9    vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep10   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep11   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep12   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep13   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep14   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep15   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep16   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep17   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep18   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep19   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep20   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep21   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep22   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep23   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep24   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep25   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep26   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep27   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep28   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep29   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep30   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep31   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep32   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep33   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep34   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep35   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep36   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep37   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep38   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep39   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep40   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep41   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep42   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep43   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep44   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep45   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep46   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep47   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep48   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep49   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep50   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep51   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep52   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep53   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep54   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep55   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep56   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep57   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep58   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep59   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep60   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep61   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep62   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep63   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep64   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep65   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep66   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep67   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep68   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep69   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep70   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep71   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep72   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep73   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep74   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep75   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep76   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep77   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep78   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep79   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep80   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep81   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep82   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep83   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep84   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep85   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep86   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep87   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep88   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep89   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep90   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep91   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep92   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep93   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep94   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep95   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep96   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep97   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep98   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep99   vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep100  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep101  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep102  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep103  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep104  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep105  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep106  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep107  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep108  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep109  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep110  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep111  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep112  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep113  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep114  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep115  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep116  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep117  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep118  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep119  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep120  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep121  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep122  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep123  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep124  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep125  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep126  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep127  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep128  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep129  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep130  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep131  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep132  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep133  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep134  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep135  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep136  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep137  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep138  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep139  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep140  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep141  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep142  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep143  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep144  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep145  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep146  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep147  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep148  vrep  vss   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends cap_core
