* ------------------------------------------------------------------------
* bank.sp    conductance of the seven banks of rbank_core, 64 codes
* ------------------------------------------------------------------------

.param code = 0
.param side = 0
.param b0   = {code - 2*floor(code/2)}
.param b1   = {floor(code/2)  - 2*floor(code/4)}
.param b2   = {floor(code/4)  - 2*floor(code/8)}
.param b3   = {floor(code/8)  - 2*floor(code/16)}
.param b4   = {floor(code/16) - 2*floor(code/32)}
.param b5   = {floor(code/32) - 2*floor(code/64)}

* supply
vdd   vdd   0     {vdd}

* code lines from the analog supply, as the macro's drivers give them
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
* bank ends, each through 100 ohm
* ------------------------------------------------------------------------
* Each bank is measured with its switch end at vdd/2, as in the filter at rest
* and in the replica at its threshold. A filter bank sees 0.1 V across, and the
* replica, whose end a is vdd, sees vdd/2. R2 shares node x with R1 and R3, so
* side 0 measures R1, R3 and the replica and side 1 lifts x by 0.1 V to measure
* R2. Each bank's current is read at an end that no other bank reaches (in,
* out, vg and vrep).
vinp  sinp  0     {vdd/2 + 0.1 + 0.1*side}
vinn  sinn  0     {vdd/2 + 0.1 + 0.1*side}
vxp   sxp   0     {vdd/2 + 0.1*side}
vxn   sxn   0     {vdd/2 + 0.1*side}
vvgp  svgp  0     {vdd/2}
vvgn  svgn  0     {vdd/2}
voutp soutp 0     {vdd/2 + 0.1 + 0.1*side}
voutn soutn 0     {vdd/2 + 0.1 + 0.1*side}
vvrep svrep 0     {vdd/2}
rinp  sinp  inp   100
rinn  sinn  inn   100
rxp   sxp   xp    100
rxn   sxn   xn    100
rvgp  svgp  vgp   100
rvgn  svgn  vgn   100
routp soutp outp  100
routn soutn outn  100
rvrep svrep vrep  100

xcore inp inn xp xn vgp vgn outp outn vrep c0 c1 c2 c3 c4 c5
+     cb0 cb1 cb2 cb3 cb4 cb5 vdd 0 rbank_core

.control
* conductances start at -1, which no bank can read
let g1p  = vector(64)*0 - 1
let g1n  = vector(64)*0 - 1
let g2p  = vector(64)*0 - 1
let g2n  = vector(64)*0 - 1
let g3p  = vector(64)*0 - 1
let g3n  = vector(64)*0 - 1
let grep = vector(64)*0 - 1

let k = 0
while k < 64
  alterparam code = $&k
  alterparam side = 0
  reset
  op
  let g1p[k]  = -i(vinp)/(v(inp) - v(xp))
  let g1n[k]  = -i(vinn)/(v(inn) - v(xn))
  let g3p[k]  = -i(voutp)/(v(outp) - v(xp))
  let g3n[k]  = -i(voutn)/(v(outn) - v(xn))
  let grep[k] = i(vvrep)/(v(vdd) - v(vrep))
  destroy
  alterparam side = 1
  reset
  op
  let g2p[k]  = i(vvgp)/(v(xp) - v(vgp))
  let g2n[k]  = i(vvgn)/(v(xn) - v(vgn))
  destroy
  let k = k + 1
end

* ------------------------------------------------------------------------
* worst bank
* ------------------------------------------------------------------------
let missing      = 0
let step_max_pct = -1e9
let step_min_pct = 1e9
let span_ratio   = 1e9
let track_dc_pct = -1e9
foreach bank g1p g1n g2p g2n g3p g3n grep
  let g = $bank
  if vecmin(g) > 0
    let steps = g[1,63] / g[0,62]
    let up    = (vecmax(steps) - 1)*100
    let down  = (vecmin(steps) - 1)*100
    let span  = g[63] / g[0]
    let ratio = g / grep
    let track = (vecmax(ratio) - vecmin(ratio)) / mean(ratio) * 100
    echo "$bank: step $&down to $&up %, span $&span, against the replica $&track % peak to peak"
    if up > step_max_pct
      let step_max_pct = up
    end
    if down < step_min_pct
      let step_min_pct = down
    end
    if span < span_ratio
      let span_ratio = span
    end
    if track > track_dc_pct
      let track_dc_pct = track
    end
  else
    echo "error: bank $bank has a conductance missing or not positive"
    let missing = missing + 1
  end
end

* A bank that read nothing prints no figure, so its rows fail.
if missing = 0
  let r_code29_kohm = 1e-3 / g1p[29]
  echo "span_ratio = $&span_ratio"
  echo "step_max_pct = $&step_max_pct"
  echo "step_min_pct = $&step_min_pct"
  echo "track_dc_pct = $&track_dc_pct"
  echo "r_code29_kohm = $&r_code29_kohm"
end
.endc

.end
