* ------------------------------------------------------------------------
* loop.sp    filter and CMFB loop gain at codes 0, 32, 63
* ------------------------------------------------------------------------
.include spice/lpf.spice

* ------------------------------------------------------------------------
* supply and bias
* ------------------------------------------------------------------------
* vdd feeds the op-amp under test alone
vdd   vdd   0     {vdd}
vddb  vddb  0     {vdd}
vpd   pd    0     0

* each op-amp takes its current from a bias block of its own, as in the macro
xbias  pd     vddb   iob    icmp   ok    vddb 0 bias
vib    iob    ib     0
xbiasr pd     vddb   ibr    icmpr  okr   vddb 0 bias

* comparator outputs into diodes
xlcmp  icmp   icmp   0      0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmr  icmpr  icmpr  0      0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------
* filter loop broken at the second-stage outputs
* ------------------------------------------------------------------------
* mux source, 100 ohm per side at vdd/2
vcm   cm    0     {vdd/2}
rmp   cm    inp   100
rmn   cm    inn   100

* code bits, set for each code by the control section (code 32 here)
vclo  clo   0     0
vc5   c5    0     {vdd}
vcblo cblo  0     {vdd}
vcb5  cb5   0     0

xamp  vgn   vgp   ap    an   outp outn ib pd vdd 0 opamp_fd
xcap  xp    xn    vgp   vgn  outp outn vrep  0 cap_core
xbank inp   inn   xp    xn   vgp  vgn  outp outn vrep
+     clo clo clo clo clo c5  cblo cblo cblo cblo cblo cb5  vdd 0 rbank_core

* Tian probes, one per side
vtp   ap    outp  dc 0 ac 1
vtn   an    outn  dc 0 ac 1 180
itp   0     outp  dc 0 ac 0
itn   0     outn  dc 0 ac 0

* ADC sampling network
rlp   outp  lp    200
rln   outn  ln    200
xclp  lp    0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcln  ln    0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ------------------------------------------------------------------------
* closed filter at code 32, for its response
* ------------------------------------------------------------------------
vsig  spr   cm    dc 0 ac 1
rmpr  spr   inpr  100
rmnr  cm    innr  100
xfr   vgpr  vgnr  outpr outnr ibr pd vddb 0 lpf
xcr   xpr   xnr   vgpr  vgnr outpr outnr vrepr 0 cap_core
xbr32 inpr  innr  xpr   xnr  vgpr  vgnr  outpr outnr vrepr
+     0 0 0 0 0 vddb  vddb vddb vddb vddb vddb 0  vddb 0 rbank_core
rlpr  outpr lpr   200
rlnr  outnr lnr   200
xclpr lpr   0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xclnr lnr   0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
save vdd ap an outp outn vgp vgn outpr outnr vtp#branch vtn#branch vdd#branch vib#branch

* ------------------------------------------------------------------------
* bias check
* ------------------------------------------------------------------------
op
let idd_ua = -1e6*i(vdd)
let ib_ua = 1e6*i(vib)
echo "idd_ua = $&idd_ua"
echo "ib_ua = $&ib_ua"
let vdd_level = v(vdd)
set vhigh = "$&vdd_level"

* ------------------------------------------------------------------------
* both loops at each code
* ------------------------------------------------------------------------
* Each loop takes a voltage and a current injection, combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2). The voltage injection's plot is read back
* by the name that ngspice gave it. A code without a unity-gain crossing
* fails the worst figure of its loop.
set pm_dm_worst = 1000
set pm_cm_worst = 1000
set dm_failed = 0
set cm_failed = 0
foreach code 0 32 63

  * code bits
  if $code = 0
    alter vclo dc = 0
    alter vc5 dc = 0
    alter vcblo dc = $vhigh
    alter vcb5 dc = $vhigh
  end
  if $code = 32
    alter vclo dc = 0
    alter vc5 dc = $vhigh
    alter vcblo dc = $vhigh
    alter vcb5 dc = 0
  end
  if $code = 63
    alter vclo dc = $vhigh
    alter vc5 dc = $vhigh
    alter vcblo dc = 0
    alter vcb5 dc = 0
  end

  * differential loop, voltage injection
  alter vtp acmag = 1
  alter vtn acmag = 1
  alter @vtn[acphase] = 180
  alter itp acmag = 0
  alter itn acmag = 0
  ac dec 50 1k 10g
  set dm_plot = $curplot
  let vdrive = (v(ap) - v(an))/2
  let vload = (v(outp) - v(outn))/2
  let tv = -vdrive/vload
  let amp = (v(ap) - v(an))/(v(vgn) - v(vgp))
  let response = v(outpr) - v(outnr)

  * differential loop, current injection
  alter itp acmag = 1
  alter itn acmag = 1
  alter @itn[acphase] = 180
  alter vtp acmag = 0
  alter vtn acmag = 0
  ac dec 50 1k 10g
  let iprobe = (i(vtp) - i(vtn))/2
  let ti = -iprobe/(1 + iprobe)
  let tdm = ({$dm_plot}.tv*ti - 1)/({$dm_plot}.tv + ti + 2)
  let tdm_db = db(tdm)
  let tdm_deg = 180/pi*cph(tdm)
  let ugf_dm_hz = -1
  let phase_dm = -1000
  meas ac ugf_dm_hz when tdm_db=0 fall=1
  if ugf_dm_hz > 0
    meas ac phase_dm find tdm_deg at=$&ugf_dm_hz
    let pm_dm = 180 + phase_dm
    echo "ugf_dm_code{$code}_hz = $&ugf_dm_hz"
  end
  if ugf_dm_hz > 0 and phase_dm > -1000
    echo "pm_dm_code{$code}_deg = $&pm_dm"
    if pm_dm < $pm_dm_worst
      set pm_dm_worst = "$&pm_dm"
    end
  else
    echo "pm_dm_code{$code}_deg failed: no unity-gain crossing or no phase there"
    set dm_failed = 1
  end

  * op-amp gain and the closed filter's response, once
  if $code = 32
    let amp_db = db({$dm_plot}.amp)
    let response_db = db({$dm_plot}.response)
    let gain10_db = 0
    let fc_code32_hz = -1
    meas ac a0_db find amp_db at=1e3
    meas ac gain10_db find amp_db at=10e6
    meas ac k_db find response_db at=1e3
    let k3_db = k_db - 3.0103
    meas ac fc_code32_hz when response_db=$&k3_db fall=1

    * gain-bandwidth product from the gain at 10 MHz, where the Miller
    * capacitor sets a single-pole slope
    if gain10_db > 0
      let gbw_hz = 10e6*10^(gain10_db/20)
      echo "gbw_hz = $&gbw_hz"
    else
      echo "gbw_hz: no gain at 10 MHz"
    end
    if fc_code32_hz > 0
      echo "fc_code32_hz = $&fc_code32_hz"
    else
      echo "fc_code32_hz: no -3 dB crossing"
    end
  end

  * common-mode loop, voltage injection
  alter vtp acmag = 1
  alter vtn acmag = 1
  alter @vtn[acphase] = 0
  alter itp acmag = 0
  alter itn acmag = 0
  ac dec 50 1k 10g
  set cm_plot = $curplot
  let vdrive = (v(ap) + v(an))/2
  let vload = (v(outp) + v(outn))/2
  let tv = -vdrive/vload

  * common-mode loop, current injection
  alter itp acmag = 1
  alter itn acmag = 1
  alter @itn[acphase] = 0
  alter vtp acmag = 0
  alter vtn acmag = 0
  ac dec 50 1k 10g
  let iprobe = (i(vtp) + i(vtn))/2
  let ti = -iprobe/(1 + iprobe)
  let tcm = ({$cm_plot}.tv*ti - 1)/({$cm_plot}.tv + ti + 2)
  let tcm_db = db(tcm)
  let tcm_deg = 180/pi*cph(tcm)
  let ugf_cm_hz = -1
  let phase_cm = -1000
  meas ac ugf_cm_hz when tcm_db=0 fall=1
  meas ac tcm0_db find tcm_db at=1e3
  if ugf_cm_hz > 0
    meas ac phase_cm find tcm_deg at=$&ugf_cm_hz
    let pm_cm = 180 + phase_cm
    echo "ugf_cm_code{$code}_hz = $&ugf_cm_hz"
  end
  if ugf_cm_hz > 0 and phase_cm > -1000
    echo "pm_cm_code{$code}_deg = $&pm_cm"
    if pm_cm < $pm_cm_worst
      set pm_cm_worst = "$&pm_cm"
    end
  else
    echo "pm_cm_code{$code}_deg failed: no unity-gain crossing or no phase there"
    set cm_failed = 1
  end
end

* ------------------------------------------------------------------------
* worst of the three codes
* ------------------------------------------------------------------------
if $dm_failed = 0
  echo "pm_dm_deg = $pm_dm_worst"
else
  echo "pm_dm_deg failed: a code without a unity-gain crossing"
end
if $cm_failed = 0
  echo "pm_cm_deg = $pm_cm_worst"
else
  echo "pm_cm_deg failed: a code without a unity-gain crossing"
end
.endc
.end
