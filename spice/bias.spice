* ------------------------------------------------------------------------
* bias.spice    constant-gm bias with start-up and bias_ok
* ------------------------------------------------------------------------

.subckt bias pd vddd iop icmp bias_ok vdd vss

* ------------------------------------------------------------------------
* power-down control
* ------------------------------------------------------------------------
* Regular PMOS are drawn at L 0.35 or longer because at L 0.15 they leak
* about 8 nA/um at ff and 105 C.
xpdbp pdb   pd    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdbn pdb   pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xoffn vbn   pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffp vbp   pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* The low-Vt PMOS leak about 1 nA/um at ff and 105 C, so they sit on a
* regular-Vt header that opens in power-down, and their rail is grounded.
xhdr  vdds  pd    vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgnd  vdds  pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* beta multiplier, 5 uA per branch
* ------------------------------------------------------------------------
* PMOS mirror units, gm/ID 10 at L 2, 0.32 uA/um
xp1a  vbn   vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1b  vbn   vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2a  vbp   vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2b  vbp   vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS unit, gm/ID 16 at L 2, 0.73 uA/um, four on the resistor side
xn1   vbn   vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn2a  vbp   vbn   src   vss   sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn2b  vbp   vbn   src   vss   sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn2c  vbp   vbn   src   vss   sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn2d  vbp   vbn   src   vss   sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* 12.5 kohm sets gm of xn1 to 1/Rs
xrs   src   vss   vss   sky130_fd_pr__res_high_po w=1.41 l=53

* ------------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------------
* The pull-up is a 20 um long PMOS driven by vbn, so once the core runs
* it passes only about 50 nA (tt) and 0.2 uA (ff, 105 C).
xsupd supd  pd    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsua  dead  vbn   supd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsub  dead  vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsuo  dead  pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu   vbp   dead  vbn   vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------
* outputs, 10 uA each
* ------------------------------------------------------------------------
xopa  iop   vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xopb  iop   vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xopc  iop   vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xopd  iop   vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

xcma  icmp  vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmb  icmp  vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmc  icmp  vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmd  icmp  vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------
* current established
* ------------------------------------------------------------------------
* A quarter-scale copy of the resistor branch works against 1.5 quarter
* units of PMOS, so up stays low until the current nears its final value
* (about 60 % of it by the square law).
xckp  up    vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xckn  up    vbn   srk   vss   sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrka  srk   rk1   vss   sky130_fd_pr__res_high_po w=1.41 l=53
xrkb  rk1   rk2   vss   sky130_fd_pr__res_high_po w=1.41 l=53
xrkc  rk2   rk3   vss   sky130_fd_pr__res_high_po w=1.41 l=53
xrkd  rk3   vss   vss   sky130_fd_pr__res_high_po w=1.41 l=53
xcko  up    pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xlowp low   up    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlown low   up    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* supply reference and its check
* ------------------------------------------------------------------------
xref  vref  vbn   pd    vdds  vdd   vss   bias_reference

* A bandgap that has started but not settled reads every supply as good,
* so the flag also waits for vref to pass a Vgs plus I R level of about
* 0.78 V, which the core sets within nanoseconds. One mirror unit feeds it,
* and the 52 kohm unit and the 3.5/2 diode set its level.
xrfp  vcru  vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrfr  vcru  rfd   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrfn  rfd   rfd   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.02 as=1.02 pd=7.58 ps=7.58
xchk  vref  vcru  rdead vbn   pd    vdds  vdd   vss   bias_compare

* ------------------------------------------------------------------------
* supply monitors
* ------------------------------------------------------------------------
xmona vdd   vref  vbn   pd    pdb   abad  vdds  vdd   vss   bias_monitor
xmond vddd  vref  vbn   pd    pdb   dbad  vdds  vdd   vss   bias_monitor

* ------------------------------------------------------------------------
* bias_ok gate
* ------------------------------------------------------------------------
xg1   y1    dead  low   pd    vdd   vss   bias_nor3
xg2   y2    abad  dbad  rdead vdd   vss   bias_nor3
xg3   okb   y1    y2    vdd   vss   bias_nand2

* ------------------------------------------------------------------------
* bias_ok filter
* ------------------------------------------------------------------------
* dly charges from a quarter mirror unit (about 0.6 uA) into 0.8 pF while
* every input reads good, so bias_ok rises about 1.2 us later at tt and
* a vref that is still settling after start-up is not trusted. It
* discharges through 0.3 of the NMOS unit (about 1.5 uA) while any input
* reads bad, so bias_ok falls about 0.8 us later at tt and a bad reading
* of 50 ns moves dly by about 0.1 V only. pd clears it at once.
xdlp  dlp   vbp   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlq  dly   okb   dlp   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdln  dly   okb   dls   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdls  dls   vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.61 as=0.61 pd=4.78 ps=4.78
xdlr  dly   pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdlc  dly   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* The first inverter's NMOS is 1 um long, so its threshold stays near half
* the supply when the supply is low and the current sources are weak.
xd1p  dlyb  dly   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1n  dlyb  dly   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xokp  bias_ok dlyb  vdd   vdd   sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xokn  bias_ok dlyb  vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias

* ------------------------------------------------------------------------
* supply reference
* ------------------------------------------------------------------------
* Bandgap of the Kuijk kind. The amplifier holds va and vb equal, so R0
* carries ln(8) kT/q and vbg is vbe plus ten times that, about 1.25 V.
* vref is three quarters of vbg, inside the comparators' input range at a
* supply of 1.45 V. In power-down vdds is grounded and vbn is low, so every
* node sits at vss.
.subckt bias_reference vref vbn pd vdds vdd vss

* PNP, one unit against eight in a common centroid, W3p40 for its matching
xq1   vss   vss   va    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a  vss   vss   ve    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b  vss   vss   ve    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c  vss   vss   ve    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d  vss   vss   ve    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e  vss   vss   ve    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f  vss   vss   ve    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g  vss   vss   ve    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h  vss   vss   ve    sky130_fd_pr__pnp_05v5_W3p40L3p40

* R0 of half a unit and R1 of five 52 kohm units, the ratio of ten for a
* flat vbg, about 2 uA in each branch
xr0   vb    ve    vss   sky130_fd_pr__res_high_po w=0.35 l=25
xr1a1 vbg   ra1   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xr1a2 ra1   ra2   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xr1a3 ra2   ra3   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xr1a4 ra3   ra4   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xr1a5 ra4   va    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xr1b1 vbg   rb1   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xr1b2 rb1   rb2   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xr1b3 rb2   rb3   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xr1b4 rb3   rb4   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xr1b5 rb4   vb    vss   sky130_fd_pr__res_high_po w=0.35 l=50

* vref tap, two units over six, about 3 uA
xrv1  vbg   rv1   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrv2  rv1   vref  vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrv3  vref  rv3   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrv4  rv3   rv4   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrv5  rv4   rv5   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrv6  rv5   rv6   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrv7  rv6   rv7   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrv8  rv7   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=50

* amplifier, first stage
* The tail is 0.8 of the NMOS unit (4 uA). The low-Vt pair is 50/8 for
* 0.4 mV of offset, since vbg carries eleven times the amplifier's offset,
* and it still has headroom at vbe of 0.55 V (fast, 105 C). The loads are
* 16/16 so that their offset counts a quarter, and their overdrive of
* 0.3 V leaves xlo in saturation at o1.
xtl   tl    vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=5.6 l=2 ad=1.62 as=1.62 pd=11.78 ps=11.78
xinb  od    vb    tl    vss   sky130_fd_pr__nfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xina  o1    va    tl    vss   sky130_fd_pr__nfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xld   od    od    vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlo   o1    od    vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* amplifier, output stage
* 2/1 low-Vt PMOS for 7 uA, and 1.25 pF of Miller capacitance
xpo   vbg   o1    vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc   o1    vbg   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* start-up
* With no current in the PNP, va and vb sit together and the amplifier
* is balanced, so o1 is pulled down while vref is below an NMOS threshold.
* The pull-up is 20 um long as in the core's start-up, and the pull-down
* is 2 um long so that it only nudges o1.
xsp   sdet  vbn   vdds  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn   sdet  vref  vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst   o1    sdet  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down, minimum size
xo1o  o1    pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdo  sdet  pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bias_reference

* ------------------------------------------------------------------------
* supply monitor
* ------------------------------------------------------------------------
* bad is low while sup is above about 1.54 V rising, 1.52 V falling (tt).
* In power-down the divider is open and bad is low.
.subckt bias_monitor sup vref vbn pd pdb bad vdds vdd vss

* divider of 52 kohm units, about 1.5 uA, open in power-down
* The part above the tap sets the falling threshold at vref times 1.655.
xrt1  sup   t1    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrt2  t1    t2    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrt3  t2    t3    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrt4  t3    t4    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrt5  t4    t5    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrt6  t5    t6    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrt7  t6    t7    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrt8  t7    tap   vss   sky130_fd_pr__res_high_po w=0.35 l=51
xrb1  tap   b1    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb2  b1    b2    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb3  b2    b3    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb4  b3    b4    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb5  b4    b5    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb6  b5    b6    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb7  b6    b7    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb8  b7    b8    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb9  b8    b9    vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb10 b9    b10   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb11 b10   b11   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrb12 b11   hys   vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrh   hys   bot   vss   sky130_fd_pr__res_high_po w=0.35 l=12.5
xoff  bot   pdb   vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis, a quarter unit at the bottom shorted while the supply is bad
* The switch is 2/0.15 so that its 1 kohm stays small against 13 kohm.
xhys  hys   bad   bot   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator
xcmp  tap   vref  bad   vbn   pd    vdds  vdd   vss   bias_compare

.ends bias_monitor

* ------------------------------------------------------------------------
* comparator
* ------------------------------------------------------------------------
* low is high while a is below b. In power-down it is low.
.subckt bias_compare a b low vbn pd vdds vdd vss

* 1 uA tail, 0.2 of the NMOS unit
xtail cs    vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38

* 20/5 low-Vt pair and 4/20 low-Vt loads, about 1 mV of offset together
xinb  mir   b     cs    vss   sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xina  cmp   a     cs    vss   sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xldd  mir   mir   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo  cmp   mir   vdds  vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcoff cmp   pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clean logic levels, minimum size
xi1p  high  cmp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n  high  cmp   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p  low   high  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n  low   high  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bias_compare

* ------------------------------------------------------------------------
* gates
* ------------------------------------------------------------------------
.subckt bias_nor3 y a b c vdd vss
xpa   n1    a     vdd   vdd   sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpb   n2    b     n1    vdd   sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpc   y     c     n2    vdd   sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xna   y     a     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb   y     b     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc   y     c     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bias_nor3

.subckt bias_nand2 y a b vdd vss
xpa   y     a     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb   y     b     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna   y     a     n1    vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb   n1    b     vss   vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends bias_nand2
