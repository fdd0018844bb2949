* ------------------------------------------------------------------------
* model_replica.sp    replica charge, comparator delay and offset
* ------------------------------------------------------------------------
* Run by tools/model_bench.py, which puts the corner's header and cells
* ahead of this text.

* ------------------------------------------------------------------------
* timing as in the macro
* ------------------------------------------------------------------------
.option reltol=1e-4
.param t_pd      = 0.2u
.param t_enable  = 2u
.param t_dis     = {t_enable + 29*125n}
.param t_release = {t_dis + 4*125n}
.param t_end     = {t_release + 1.5u}
.param t_tri     = {t_enable + 1u}
.param t_tri_end = {t_tri + 2u}
.csparam t_release={t_release} t_end={t_end} t_tri={t_tri} t_tri_end={t_tri_end} vlogic={vddd}

vdda  vdd   0  {vdd}
vddd  vddd  0  {vddd}
vss   vss   0  0

vpd   pd_in  0  pwl(0 {vddd} {t_pd} {vddd} {t_pd + 0.2n} 0)
ven   en_in  0  pwl(0 0 {t_enable} 0 {t_enable + 0.2n} {vddd})
vdis  dis_in 0  pwl(0 0 {t_dis} 0 {t_dis + 0.2n} {vddd} {t_release} {vddd} {t_release + 0.2n} 0)
xbpd  pd_in  vss vss vdd vdd pd  sky130_fd_sc_hd__buf_2
xben  en_in  vss vss vdd vdd en  sky130_fd_sc_hd__buf_2
xbdis dis_in vss vss vdd vdd dis sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------
* code lines
* ------------------------------------------------------------------------
.param code = 0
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
* bias, replica bank, replica, capacitor array and comparator
* ------------------------------------------------------------------------
vmid  vmid  0  {vdd/2}
xbias pd vddd iop icmp bias_ok vdd vss bias
xcore vmid vmid vmid vmid vmid vmid vmid vmid vrep c0 c1 c2 c3 c4 c5
+     cb0 cb1 cb2 cb3 cb4 cb5 vdd vss rbank_core
xrep  vrep vhalf dis en vdd vss replica
xcaps vmid vmid vmid vmid vmid vmid vrep vss cap_core
xcmp  vrep vhalf comp en icmp vdd vss comparator
xbcmp comp vss vss vddd vddd comp_b sky130_fd_sc_hd__buf_2
xlop  iop iop vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

cwhalf vhalf  vss  20f
cwcmp  comp   vss  15f
cwiop  iop    vss  30f
cwicmp icmp   vss  30f

* ------------------------------------------------------------------------
* offset comparator
* ------------------------------------------------------------------------
xbias2 pd vddd iop2 icmp2 bias_ok2 vdd vss bias
xlop2  iop2 iop2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtri   tri_src vmid pwl(0 -10m {t_tri} -10m {t_tri + 1u} 10m {t_tri_end} -10m)
rtri   tri_src tri  1k
rref   vmid    ref  1k
xoff   tri ref out2 en icmp2 vdd vss comparator
cwicmp2 icmp2  vss  30f

.control
save v(vrep) v(vhalf) v(dis) v(comp_b) v(out2) v(tri) v(ref)
let codes = vector(2)
let codes[1] = 63
let vhalf_logic = vlogic/2

let k = 0
while k < 2
  let c = codes[k]
  alterparam code = $&c
  reset
  tran 0.5n $&t_end
  let vtrip = vecmax(v(vdd))/2

  * release, crossing and decision
  let trel = -1
  let tcross = -1
  let tout = -1
  meas tran trel when v(dis)=$&vtrip fall=1 from=$&t_release
  meas tran tcross when v(vrep)=v(vhalf) rise=1 from=$&trel
  meas tran tout when v(comp_b)=$&vhalf_logic rise=1 from=$&tcross
  if trel > t_release and tcross > trel and tout > tcross
    let vh = -1
    let va = -1
    let vb = -1
    let ta = tcross - 5n
    let tb = tcross + 5n
    meas tran vh find v(vhalf) at=$&tcross
    meas tran va find v(vrep) at=$&ta
    meas tran vb find v(vrep) at=$&tb
    let t_dis_ns = (trel - t_release)*1e9
    let t_charge_ns = (tcross - trel)*1e9
    let t_comp_ns = (tout - tcross)*1e9
    let slope_v_ns = (vb - va)/10
    echo "t_dis_ns_$&c = $&t_dis_ns"
    echo "t_charge_ns_$&c = $&t_charge_ns"
    echo "t_comp_ns_$&c = $&t_comp_ns"
    echo "vhalf_$&c = $&vh"
    echo "slope_v_ns_$&c = $&slope_v_ns"
  else
    echo "error: no release, crossing or decision at code $&c"
  end

  * offset from the slow triangle
  if k = 0
    let tup = -1
    let tdn = -1
    meas tran tup when v(out2)=$&vtrip rise=1 from=$&t_tri
    meas tran tdn when v(out2)=$&vtrip fall=1 from=$&t_tri
    if tup > t_tri and tdn > tup and tdn < t_tri_end
      let vdiff = v(tri) - v(ref)
      meas tran vup find vdiff at=$&tup
      meas tran vdn find vdiff at=$&tdn
      let v_offset = (vup + vdn)/2
      echo "v_offset = $&v_offset"
    else
      echo "error: the offset comparator did not trip up and down"
    end
  end
  destroy
  let k = k + 1
end
.endc

.end
