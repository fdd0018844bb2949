* ------------------------------------------------------------------------
* bank.sp    rbank conductance over all 64 codes
* ------------------------------------------------------------------------

.param code = 0
.param b0   = {code - 2*floor(code/2)}
.param b1   = {floor(code/2)  - 2*floor(code/4)}
.param b2   = {floor(code/4)  - 2*floor(code/8)}
.param b3   = {floor(code/8)  - 2*floor(code/16)}
.param b4   = {floor(code/16) - 2*floor(code/32)}
.param b5   = {floor(code/32) - 2*floor(code/64)}

* supplies
vdd   vdd  0  {vdd}
vss   vss  0  0

* end b at the virtual ground, end a 0.1 V above it
vb    b    0  {vdd/2}
va    a    0  {vdd/2 + 0.1}

* code lines from the supply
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

.include spice/rbank.spice

xdut  a b c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 vdd vss rbank

.control
let conductance = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  op
  let conductance[k] = -i(va)/0.1
  destroy
  let k = k + 1
end

* figures
let ratio = conductance[1,63] / conductance[0,62]
let span_ratio    = conductance[63] / conductance[0]
let step_max_pct  = (vecmax(ratio) - 1)*100
let step_min_pct  = (vecmin(ratio) - 1)*100
let r_code29_kohm = 1e-3 / conductance[29]
echo "span_ratio = $&span_ratio"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "r_code29_kohm = $&r_code29_kohm"
.endc

.end
