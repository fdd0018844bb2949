* ------------------------------------------------------------------------
* compare.sp    comparator on the replica ramp, delay, offset, kickback
* ------------------------------------------------------------------------

* The delay reads up to 0.4 ns short at the default reltol, so it is tightened.
.option reltol=1e-4

* timing
.param t_enable  = 50n
.param t_release = 1u
.param t_ramp    = 1.7u

* supplies
vdda  vdd   0  {vdd}
vddc  vddc  0  {vdd}
vddd  vddd  0  {vddd}
vss   vss   0  0
vmid  vmid  0  {vdd/2}

* logic inputs through kit buffers
ven   en_in  0  pwl(0 0 {t_enable} 0 {t_enable + 0.2n} {vddd})
vdis  dis_in 0  pwl(0 {vddd} {t_release} {vddd} {t_release + 0.2n} 0)
xben  en_in  vss vss vddd vddd en  sky130_fd_sc_hd__buf_2
xbdis dis_in vss vss vddd vddd dis sky130_fd_sc_hd__buf_2

* code from the supply
* The code is the one that the loop settles on at each corner, picked by the
* supply of the corner, so the ramp crosses vhalf near 490 ns as in tuning.
.param code = {vdd < 1.7 ? 54 : (vdd > 1.9 ? 8 : 29)}
.param b0   = {code - 2*floor(code/2)}
.param b1   = {floor(code/2)  - 2*floor(code/4)}
.param b2   = {floor(code/4)  - 2*floor(code/8)}
.param b3   = {floor(code/8)  - 2*floor(code/16)}
.param b4   = {floor(code/16) - 2*floor(code/32)}
.param b5   = {floor(code/32) - 2*floor(code/64)}
vc0   c0   0  {b0*vddd}
vc1   c1   0  {b1*vddd}
vc2   c2   0  {b2*vddd}
vc3   c3   0  {b3*vddd}
vc4   c4   0  {b4*vddd}
vc5   c5   0  {b5*vddd}
vcb0  cb0  0  {(1 - b0)*vddd}
vcb1  cb1  0  {(1 - b1)*vddd}
vcb2  cb2  0  {(1 - b2)*vddd}
vcb3  cb3  0  {(1 - b3)*vddd}
vcb4  cb4  0  {(1 - b4)*vddd}
vcb5  cb5  0  {(1 - b5)*vddd}

* replica bank, replica and comparator under test
xcore vmid vmid vmid vmid vmid vmid vmid vmid vrep c0 c1 c2 c3 c4 c5
+     cb0 cb1 cb2 cb3 cb4 cb5 vdd vss rbank_core
xrep  vrep vhalf dis en vdd vss replica
xcmp  vrep vhalf out en ib vddc vss comparator
xlout out vss vss vddd vddd out_buf sky130_fd_sc_hd__buf_2

* bias block output model, 10 uA from vdd
iref  pbias 0   10u
xpb   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo   ib    pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second comparator on a slow triangle around vhalf for the offset
vtri  tri   0  pwl(0 -10m {t_ramp} -10m {t_ramp + 0.6u} 10m {t_ramp + 1.2u} -10m)
bslow slow_src 0 v = v(vhalf) + v(tri)
rslow slow_src slow 1k
xoff  slow  vhalf out2 en ib2 vdd vss comparator
xlout2 out2 vss vss vddd vddd out2_buf sky130_fd_sc_hd__buf_2
xpo2  ib2   pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
* typical delay, from this bench at tt, 1.8 V, 27 C
let delay_typical_ns = 10.86

save v(vdd) v(vrep) v(vhalf) v(out) v(out2) v(slow) i(vddc)
tran 1n 3.1u
let vsup = vecmax(v(vdd))
let vtrip = vsup/2
let vdiff = v(slow) - v(vhalf)

* out while en is low
let out_low = -1
meas tran out_low max v(out) from=5n to=45n
if out_low >= 0
  let out_en_low_mv = out_low*1e3
  echo "out_en_low_mv = $&out_en_low_mv"
  if out_low > 0.1*vsup
    echo "out_en_low_mv out is high while en is low"
  end
else
  echo "out_en_low_mv failed"
end

* supply current, off and on
let ioff = 1
let ion = 1
meas tran ioff avg i(vddc) from=20n to=45n
meas tran ion avg i(vddc) from=0.8u to=1.3u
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

* discharge residue
let vres = -1
meas tran vres find v(vrep) at=0.999u
if vres >= 0
  let residue_mv = vres*1e3
  echo "residue_mv = $&residue_mv"
else
  echo "residue_mv failed"
end

* delay on the replica ramp
let tcross = -1
let tout = -1
meas tran tcross when v(vrep)=v(vhalf) rise=1 from=1u
meas tran tout when v(out)=$&vtrip rise=1 from=1u
if tcross > 0 and tout > tcross
  let delay_ns = (tout - tcross)*1e9
  let delay_shift_ns = delay_ns - delay_typical_ns
  echo "delay_ns = $&delay_ns"
  echo "delay_shift_ns = $&delay_shift_ns"
else
  echo "delay_ns failed"
end

* ramp slope at the crossing
let vr1 = -1
let vr2 = -1
if tcross > 0
  let ta = tcross - 5n
  let tb = tcross + 5n
  meas tran vr1 find v(vrep) at=$&ta
  meas tran vr2 find v(vrep) at=$&tb
  let slope_mv_ns = (vr2 - vr1)*1e3/10
  echo "slope_mv_ns = $&slope_mv_ns"
end

* kickback on vhalf
let vh0 = -1
let vhmax = -1
let vhmin = -1
if tcross > 0 and tout > tcross
  let tbefore = tcross - 1n
  meas tran vh0 find v(vhalf) at=$&tbefore
  meas tran vhmax max v(vhalf) from=$&tcross to=$&tout
  meas tran vhmin min v(vhalf) from=$&tcross to=$&tout
  if vh0 > 0 and vhmax > 0 and vhmin > 0
    let kick_mv = 1e3*abs(vhmax - vh0)
    let kick_low = 1e3*abs(vhmin - vh0)
    if kick_low > kick_mv
      let kick_mv = kick_low
    end
    echo "kick_mv = $&kick_mv"
  else
    echo "kick_mv failed"
  end
end

* offset from the slow triangle, up and down trips averaged
let tup = -1
let tdn = -1
meas tran tup when v(out2)=$&vtrip rise=1 from=1.7u
meas tran tdn when v(out2)=$&vtrip fall=1 from=1.7u
let vup = -1
let vdn = -1
if tup > 1.7u and tdn > tup
  meas tran vup find vdiff at=$&tup
  meas tran vdn find vdiff at=$&tdn
  let offset_mv = 1e3*(vup + vdn)/2
  let trip_spread_mv = 1e3*(vup - vdn)
  echo "offset_mv = $&offset_mv"
  echo "trip_spread_mv = $&trip_spread_mv"
else
  echo "offset_mv failed"
end
.endc

.end
