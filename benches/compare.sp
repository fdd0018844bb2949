* ------------------------------------------------------------------------
* compare.sp    comparator on the replica ramp, delay, offset, kickback
* ------------------------------------------------------------------------

* The delay reads up to 0.4 ns short at the default reltol, so it is tightened.
.option reltol=1e-4

* ------------------------------------------------------------------------
* timing as in the macro
* ------------------------------------------------------------------------
* en rises and the divider and comparator settle for 32 reference periods.
* The replica, charged to vdd meanwhile, is discharged over the last four
* of them and released into a first charge phase, which the search does not
* decide on. The next discharge starts at its sample edge, 500 ns after the
* release, and lasts one period, as in every deciding period. The second
* charge phase, at the same code, is the one measured, and it runs for 1 us
* so that a ramp which crosses after the sample is still seen.
.param t_pd       = 0.2u
.param t_enable   = 2u
.param t_dis      = {t_enable + 29*125n}
.param t_release  = {t_dis + 4*125n}
.param t_dis2     = {t_release + 500n}
.param t_release2 = {t_dis2 + 125n}
.param t_end      = {t_release2 + 1u}
.param t_tri      = {t_enable + 1u}
.param t_tri_end  = {t_tri + 2u}
.csparam t_enable={t_enable} t_dis={t_dis} t_release={t_release} t_end={t_end}
.csparam t_dis2={t_dis2}
.csparam t_tri={t_tri} t_tri_end={t_tri_end} vlogic={vdd}

* ------------------------------------------------------------------------
* supplies and logic inputs
* ------------------------------------------------------------------------
vdda  vdd   0  {vdd}
vddc  vddc  0  {vdd}
vddd  vddd  0  {vddd}
vss   vss   0  0

vpd   pd_in  0  pwl(0 {vddd} {t_pd} {vddd} {t_pd + 0.2n} 0)
ven   en_in  0  pwl(0 0 {t_enable} 0 {t_enable + 0.2n} {vddd})
vdis  dis_in 0  pwl(0 0 {t_dis} 0 {t_dis + 0.2n} {vddd} {t_release} {vddd} {t_release + 0.2n} 0
+                   {t_dis2} 0 {t_dis2 + 0.2n} {vddd} {t_release2} {vddd} {t_release2 + 0.2n} 0)
* pd, en and dis reach the analog blocks through buffers on vdda, as in the
* macro.
xbpd  pd_in  vss vss vdd vdd pd  sky130_fd_sc_hd__buf_2
xben  en_in  vss vss vdd vdd en  sky130_fd_sc_hd__buf_2
xbdis dis_in vss vss vdd vdd dis sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------
* code from the supply
* ------------------------------------------------------------------------
* The code is the one that the loop settles on at each corner, picked by the
* supply of the corner, so the ramp crosses vhalf near 490 ns as in tuning.
.param code = {vdd < 1.7 ? 53 : (vdd > 1.9 ? 7 : 29)}
.param b0   = {code - 2*floor(code/2)}
.param b1   = {floor(code/2)  - 2*floor(code/4)}
.param b2   = {floor(code/4)  - 2*floor(code/8)}
.param b3   = {floor(code/8)  - 2*floor(code/16)}
.param b4   = {floor(code/16) - 2*floor(code/32)}
.param b5   = {floor(code/32) - 2*floor(code/64)}
vc0   c0   0  {b0*vdd}
vc1   c1   0  {b1*vdd}
vc2   c2   0  {b2*vdd}
vc3   c3   0  {b3*vdd}
vc4   c4   0  {b4*vdd}
vc5   c5   0  {b5*vdd}
vcb0  cb0  0  {(1 - b0)*vdd}
vcb1  cb1  0  {(1 - b1)*vdd}
vcb2  cb2  0  {(1 - b2)*vdd}
vcb3  cb3  0  {(1 - b3)*vdd}
vcb4  cb4  0  {(1 - b4)*vdd}
vcb5  cb5  0  {(1 - b5)*vdd}

* ------------------------------------------------------------------------
* bias, replica bank, replica, capacitor array and comparator under test
* ------------------------------------------------------------------------
vmid  vmid  0  {vdd/2}
xbias pd vddd iop icmp bias_ok vdd vss bias
xcore vmid vmid vmid vmid vmid vmid vmid vmid vrep c0 c1 c2 c3 c4 c5
+     cb0 cb1 cb2 cb3 cb4 cb5 vdd vss rbank_core
xrep  vrep vhalf dis en vdd vss replica
xcaps vmid vmid vmid vmid vmid vmid vrep vss cap_core
xcmp  vrep vhalf out en icmp vddc vss comparator
xlout out vss vss vddd vddd out_buf sky130_fd_sc_hd__buf_2
xlok  bias_ok vss vss vddd vddd ok_buf sky130_fd_sc_hd__buf_2

* op-amp bias input, the other load of the bias block
xlop  iop iop vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring as estimated in the macro
cwhalf vhalf   vss  20f
cwcmp  out     vss  15f
cwiop  iop     vss  30f
cwicmp icmp    vss  30f
cwok   bias_ok vss  15f

* ------------------------------------------------------------------------
* offset comparator
* ------------------------------------------------------------------------
* A second comparator with its own bias block sees a slow triangle of
* +-10 mV around half supply. Both inputs come through 1 kohm.
xbias2 pd vddd iop2 icmp2 bias_ok2 vdd vss bias
xlop2  iop2 iop2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtri   tri_src vmid pwl(0 -10m {t_tri} -10m {t_tri + 1u} 10m {t_tri_end} -10m)
rtri   tri_src tri  1k
rref   vmid    ref  1k
xoff   tri ref out2 en icmp2 vdd vss comparator
xlout2 out2 vss vss vddd vddd out2_buf sky130_fd_sc_hd__buf_2
cwicmp2 icmp2  vss  30f

* ------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------
.control
* typical delay, from this bench at tt, 1.8 V, 27 C
let delay_typical_ns = 6.05

save v(vdd) v(vrep) v(vhalf) v(dis) v(out) v(out2) v(tri) v(ref) v(bias_ok) i(vddc)
tran 1n $&t_end
let vsup = vecmax(v(vdd))
let vtrip = vsup/2
let vdiff = v(tri) - v(ref)

* out while en is low
let out_low = -1
let t_a = t_enable - 1u
let t_b = t_enable - 0.05u
meas tran out_low max v(out) from=$&t_a to=$&t_b
if out_low >= 0
  let out_en_low_mv = out_low*1e3
  echo "out_en_low_mv = $&out_en_low_mv"
  if out_low > 0.1*vsup
    echo "out_en_low_mv out is high while en is low"
  end
else
  echo "out_en_low_mv failed"
end

* comparator supply current, off and on
let ioff = 1
let ion = 1
meas tran ioff avg i(vddc) from=$&t_a to=$&t_b
let t_c = t_dis - 1u
meas tran ion avg i(vddc) from=$&t_c to=$&t_dis
if ioff <= 0
  let idd_off_na = -ioff*1e9
  echo "idd_off_na = $&idd_off_na"
else
  echo "idd_off_na failed"
end
if ion <= 0
  let idd_ua = -ion*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "idd_ua failed"
end

* releases, at the switch gate's half swing
let trel = -1
let tdis2 = -1
let trel2 = -1
let vlogic_half = vlogic/2
meas tran trel when v(dis)=$&vlogic_half fall=1 from=$&t_dis
meas tran tdis2 when v(dis)=$&vlogic_half rise=1 from=$&t_release
meas tran trel2 when v(dis)=$&vlogic_half fall=1 from=$&t_dis2
if trel < t_release or tdis2 < trel or trel2 < tdis2
  echo "residue_mv failed: no discharge release"
  echo "delay_ns failed: no discharge release"
  echo "kick_mv failed: no discharge release"
else

  * first charge phase
  * Its crossing and decision, where they come before the next discharge,
  * are printed, and the output must then fall within that discharge.
  let tcross1 = -1
  let tout1 = -1
  meas tran tcross1 when v(vrep)=v(vhalf) rise=1 from=$&trel
  meas tran tout1 when v(out)=$&vtrip rise=1 from=$&trel
  if tcross1 > trel and tcross1 < tdis2
    let vh_rel1 = -1
    let vh_cross1 = -1
    meas tran vh_rel1 find v(vhalf) at=$&trel
    meas tran vh_cross1 find v(vhalf) at=$&tcross1
    let kick_first_mv = 1e3*abs(vh_cross1 - vh_rel1)
    echo "kick_first_mv = $&kick_first_mv"
  end
  if tout1 > trel and tout1 < tdis2
    let tfall = -1
    meas tran tfall when v(out)=$&vtrip fall=1 from=$&tdis2
    if tfall > tdis2 and tfall < trel2
      let reset_ns = (tfall - tdis2)*1e9
      echo "reset_ns = $&reset_ns"
    else
      echo "reset_ns failed: out did not fall within the discharge"
    end
  end

  * discharge residue
  let vres = -1
  let t_d = trel2 - 1n
  meas tran vres find v(vrep) at=$&t_d
  if vres >= 0
    let residue_mv = vres*1e3
    echo "residue_mv = $&residue_mv"
  else
    echo "residue_mv failed"
  end

  * delay on the replica ramp, second charge phase
  let tcross = -1
  let tout = -1
  meas tran tcross when v(vrep)=v(vhalf) rise=1 from=$&trel2
  meas tran tout when v(out)=$&vtrip rise=1 from=$&trel2
  if tcross > trel2 and tout > tcross
    let delay_ns = (tout - tcross)*1e9
    let delay_shift_ns = delay_ns - delay_typical_ns
    let t_cross_ns = (tcross - trel2)*1e9
    echo "delay_ns = $&delay_ns"
    echo "delay_shift_ns = $&delay_shift_ns"
    echo "t_cross_ns = $&t_cross_ns"

    * ramp slope at the crossing
    let vr1 = -1
    let vr2 = -1
    let ta = tcross - 5n
    let tb = tcross + 5n
    meas tran vr1 find v(vrep) at=$&ta
    meas tran vr2 find v(vrep) at=$&tb
    if vr1 > 0 and vr2 > vr1
      let slope_mv_ns = (vr2 - vr1)*1e3/10
      echo "slope_mv_ns = $&slope_mv_ns"
    else
      echo "slope_mv_ns failed"
    end

    * vhalf from the second release to its crossing
    let vh_rel = -1
    let vh_cross = -1
    meas tran vh_rel find v(vhalf) at=$&trel2
    meas tran vh_cross find v(vhalf) at=$&tcross
    if vh_rel > 0 and vh_cross > 0
      let kick_mv = 1e3*abs(vh_cross - vh_rel)
      let vhalf_error_mv = 1e3*(vh_cross - vsup/2)
      echo "kick_mv = $&kick_mv"
      echo "vhalf_error_mv = $&vhalf_error_mv"
    else
      echo "kick_mv failed"
    end
  else
    echo "delay_ns failed: no crossing or no decision after the second release"
    echo "kick_mv failed: no crossing after the second release"
  end
end

* offset from the slow triangle, up and down trips averaged
let tup = -1
let tdn = -1
meas tran tup when v(out2)=$&vtrip rise=1 from=$&t_tri
meas tran tdn when v(out2)=$&vtrip fall=1 from=$&t_tri
let vup = -1
let vdn = -1
if tup > t_tri and tdn > tup and tdn < t_tri_end
  meas tran vup find vdiff at=$&tup
  meas tran vdn find vdiff at=$&tdn
  if vup > -0.5 and vdn > -0.5
    let offset_mv = 1e3*(vup + vdn)/2
    let trip_spread_mv = 1e3*(vup - vdn)
    echo "offset_mv = $&offset_mv"
    echo "trip_spread_mv = $&trip_spread_mv"
  else
    echo "offset_mv failed"
  end
else
  echo "offset_mv failed"
end
.endc

.end
