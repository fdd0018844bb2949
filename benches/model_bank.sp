* ------------------------------------------------------------------------
* model_bank.sp    bank conductance at each bit, and one switch
* ------------------------------------------------------------------------
* Run by tools/model_bench.py, which puts the corner's header and cells
* ahead of this text.

.param code = 0
.param side = 0
.param b0   = {code - 2*floor(code/2)}
.param b1   = {floor(code/2)  - 2*floor(code/4)}
.param b2   = {floor(code/4)  - 2*floor(code/8)}
.param b3   = {floor(code/8)  - 2*floor(code/16)}
.param b4   = {floor(code/16) - 2*floor(code/32)}
.param b5   = {floor(code/32) - 2*floor(code/64)}

vdd   vdd   0     {vdd}

* ------------------------------------------------------------------------
* code lines
* ------------------------------------------------------------------------
vc0   c0    0     {b0*vdd}
vc1   c1    0     {b1*vdd}
vc2   c2    0     {b2*vdd}
vc3   c3    0     {b3*vdd}
vc4   c4    0     {b4*vdd}
vc5   c5    0     {b5*vdd}
vcb0  cb0   0     {(1 - b0)*vdd}
vcb1  cb1   0     {(1 - b1)*vdd}
vcb2  cb2   0     {(1 - b2)*vdd}
vcb3  cb3   0     {(1 - b3)*vdd}
vcb4  cb4   0     {(1 - b4)*vdd}
vcb5  cb5   0     {(1 - b5)*vdd}

* ------------------------------------------------------------------------
* bank ends
* ------------------------------------------------------------------------
* Filter banks see 0.1 V across with their switch end at vdd/2, the replica
* bank vdd/2 with vrep at its threshold. Side 1 lifts node x to measure R2.
vinp  inp   0     {vdd/2 + 0.1 + 0.1*side}
vinn  inn   0     {vdd/2 + 0.1 + 0.1*side}
vxp   xp    0     {vdd/2 + 0.1*side}
vxn   xn    0     {vdd/2 + 0.1*side}
vvgp  vgp   0     {vdd/2}
vvgn  vgn   0     {vdd/2}
voutp outp  0     {vdd/2 + 0.1 + 0.1*side}
voutn outn  0     {vdd/2 + 0.1 + 0.1*side}
vvrep vrep  0     {vdd/2}

xcore inp inn xp xn vgp vgn outp outn vrep c0 c1 c2 c3 c4 c5
+     cb0 cb1 cb2 cb3 cb4 cb5 vdd 0 rbank_core

* ------------------------------------------------------------------------
* switch of section 5 alone
* ------------------------------------------------------------------------
vsa   swa   0     {vdd/2 + 5m}
vsb   swb   0     {vdd/2 - 5m}
xswn  swa   vdd   swb   0    sky130_fd_pr__nfet_01v8_lvt w=224 l=0.35 nf=32 ad=32.480 as=34.510 pd=233.28 ps=247.86
xswp  swa   0     swb   vdd  sky130_fd_pr__pfet_01v8     w=56  l=0.35 nf=32 ad=8.120  as=8.627  pd=65.28  ps=69.36

.control
* results start at -1, which no bank can read
let codes    = vector(7)
let g_front  = vector(7)*0 - 1
let g_mid    = vector(7)*0 - 1
let g_rep    = vector(7)*0 - 1
let r_switch = vector(2)*0 - 1
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 32

let k = 0
while k < 7
  let c = codes[k]
  alterparam code = $&c
  alterparam side = 0
  reset
  op
  let g_front[k] = -(i(vinp) + i(vinn) + i(voutp) + i(voutn))/0.1
  let g_rep[k]   = i(vvrep)/(v(vdd) - v(vrep))
  let r_switch[0] = 10m/(-i(vsa))
  destroy
  alterparam side = 1
  reset
  op
  let g_mid[k] = (i(vvgp) + i(vvgn))/0.1
  destroy
  let k = k + 1
end

* six filter banks averaged
let k = 0
while k < 7
  let c = codes[k]
  let g_lpf = (g_front[k] + g_mid[k])/6
  let g_one = g_rep[k]
  echo "g_lpf_$&c = $&g_lpf"
  echo "g_rep_$&c = $&g_one"
  let k = k + 1
end
let r_one = r_switch[0]
echo "r_switch = $&r_one"
.endc

.end
