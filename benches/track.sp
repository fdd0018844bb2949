* ------------------------------------------------------------------------
* track.sp    replica decision time against lpf cutoff, all codes
* ------------------------------------------------------------------------
.include spice/lpf.spice

* ------------------------------------------------------------------------
* code lines
* ------------------------------------------------------------------------
* Static code from the supply, set by alter in the loop below. Each line through 100 ohm like a buffer.
vc0 sc0 0 0
vc1 sc1 0 0
vc2 sc2 0 0
vc3 sc3 0 0
vc4 sc4 0 0
vc5 sc5 0 0
vb0 sb0 0 {vddd}
vb1 sb1 0 {vddd}
vb2 sb2 0 {vddd}
vb3 sb3 0 {vddd}
vb4 sb4 0 {vddd}
vb5 sb5 0 {vddd}
rc0 sc0 c0 100
rc1 sc1 c1 100
rc2 sc2 c2 100
rc3 sc3 c3 100
rc4 sc4 c4 100
rc5 sc5 c5 100
rb0 sb0 cb0 100
rb1 sb1 cb1 100
rb2 sb2 cb2 100
rb3 sb3 cb3 100
rb4 sb4 cb4 100
rb5 sb5 cb5 100

* ------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------
vdda vdd 0 {vdd}
vddd vddd 0 {vddd}
vpd  pd 0 0
xbias pd vddd iop icmp bias_ok vdd 0 bias

* ------------------------------------------------------------------------
* banks, shared by the replica and the filter as in the macro
* ------------------------------------------------------------------------
xbank inp inn xp xn vgp vgn outp outn vrep c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 vdd 0 rbank_core

* ------------------------------------------------------------------------
* replica and comparator
* ------------------------------------------------------------------------
* Discharge released by a kit buffer 10 ns in; the comparator output goes to its logic buffer.
vdis  dis_src 0 pwl(0 {vddd} 10n {vddd} 11n 0)
xbdis dis_src 0 0 vddd vddd dis sky130_fd_sc_hd__buf_2
ven   en 0 {vdd}
xrep  vrep vhalf dis en vdd 0 replica
xcmp  vrep vhalf comp en icmp vdd 0 comparator
xbcmp comp 0 0 vddd vddd comp_b sky130_fd_sc_hd__buf_2
cwrep vrep 0 20f

* ------------------------------------------------------------------------
* filter for the AC run
* ------------------------------------------------------------------------
vcm   cm 0 {vdd/2}
vinp  sp cm dc 0 ac 0.5
vinn  sn cm dc 0 ac -0.5
rinp  sp inp 100
rinn  sn inn 100
xlpf  xp xn vgp vgn outp outn iop pd vdd 0 lpf
rlp   outp lp 200
clp   lp 0 2p
rln   outn ln 200
cln   ln 0 2p

.csparam half={vddd/2} vsup={vddd} t_release=10.5n
.control
let k = 0
while k < 64

  * code lines
  let rest = k
  let bit = 0
  while bit < 6
    let high = vsup * (rest - 2 * floor(rest / 2))
    let low = vsup - high
    alter vc$&bit dc = $&high
    alter vb$&bit dc = $&low
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  * replica charge from the release of the discharge switch
  save v(comp_b) v(vrep) v(vhalf) v(outp) v(outn)
  tran 2n 800n 0 2n
  let t_vrep = -1
  let t_comp = -1
  meas tran t_vrep when v(vrep)=v(vhalf) rise=1
  meas tran t_comp when v(comp_b)=$&half rise=1
  let t_cross = t_vrep - t_release
  let t_out = t_comp - t_release
  echo "$&k $&t_cross $&t_out" >> track_replica.txt

  * filter cutoff at the same code
  ac dec 400 200k 3Meg
  let gain = db(v(outp) - v(outn))
  let g3 = gain[0] - 3.0103
  let fc = -1
  meas ac fc when gain=$&g3 fall=1
  echo "$&k $&fc" >> track_filter.txt

  setplot const
  destroy all
  let k = k + 1
end
.endc
.end
