* ------------------------------------------------------------------------
* track_circuit.inc    banks, replica, comparator, lpf and capacitor array for tracking
* ------------------------------------------------------------------------
* The including deck sets the code with alterparam code = K and a reset.
* The deck's values suit the AC runs, with the comparator and the divider off.
* For the replica's transient the deck turns them on and powers the lpf down,
* since no signal runs through the filter then and the op-amp's operating
* point is found only by gmin stepping.
.include spice/lpf.spice

* ------------------------------------------------------------------------
* code lines
* ------------------------------------------------------------------------
* Static code from the analog supply, as the macro's code line drivers give
* it, each line through 100 ohm like a buffer
.param code = 0
.param b0   = {code - 2*floor(code/2)}
.param b1   = {floor(code/2)  - 2*floor(code/4)}
.param b2   = {floor(code/4)  - 2*floor(code/8)}
.param b3   = {floor(code/8)  - 2*floor(code/16)}
.param b4   = {floor(code/16) - 2*floor(code/32)}
.param b5   = {floor(code/32) - 2*floor(code/64)}
vc0  sc0  0  {b0*vdd}
vc1  sc1  0  {b1*vdd}
vc2  sc2  0  {b2*vdd}
vc3  sc3  0  {b3*vdd}
vc4  sc4  0  {b4*vdd}
vc5  sc5  0  {b5*vdd}
vb0  sb0  0  {(1 - b0)*vdd}
vb1  sb1  0  {(1 - b1)*vdd}
vb2  sb2  0  {(1 - b2)*vdd}
vb3  sb3  0  {(1 - b3)*vdd}
vb4  sb4  0  {(1 - b4)*vdd}
vb5  sb5  0  {(1 - b5)*vdd}
rc0  sc0  c0  100
rc1  sc1  c1  100
rc2  sc2  c2  100
rc3  sc3  c3  100
rc4  sc4  c4  100
rc5  sc5  c5  100
rb0  sb0  cb0 100
rb1  sb1  cb1 100
rb2  sb2  cb2 100
rb3  sb3  cb3 100
rb4  sb4  cb4 100
rb5  sb5  cb5 100

* ------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------
vdda vdd  0  {vdd}
vddd vddd 0  {vddd}
vpd  pd   0  0
xbias pd vddd iop icmp bias_ok vdd 0 bias

* ------------------------------------------------------------------------
* banks, shared by the replica and the filter as in the macro
* ------------------------------------------------------------------------
xbank inp inn xp xn vgp vgn outp outn vrep c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 vdd 0 rbank_core

* ------------------------------------------------------------------------
* replica, capacitor array and comparator
* ------------------------------------------------------------------------
* Discharge released by a kit buffer 10 ns in; the comparator output goes to its logic buffer.
vdis  dis_src 0 pwl(0 {vdd} 10n {vdd} 11n 0)
xbdis dis_src 0 0 vdd vdd dis sky130_fd_sc_hd__buf_2
ven   en 0 0
xrep  vrep vhalf dis en vdd 0 replica
xcaps xp xn vgp vgn outp outn vrep 0 cap_core
xcmp  vrep vhalf comp en icmp vdd 0 comparator
xbcmp comp 0 0 vddd vddd comp_b sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------
* filter for the AC runs
* ------------------------------------------------------------------------
vcm   cm 0 {vdd/2}
vinp  sp cm dc 0 ac 0.5
vinn  sn cm dc 0 ac -0.5
rinp  sp inp 100
rinn  sn inn 100
vpdf  pdf 0 0
xlpf  vgp vgn outp outn iop pdf vdd 0 lpf
rlp   outp lp 200
clp   lp 0 2p
rln   outn ln 200
cln   ln 0 2p

.csparam half={vddd/2} t_release=10.5n analog={vdd}
