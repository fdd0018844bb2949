* ------------------------------------------------------------------------
* opamp_start.sp    op-amp output common mode after pd falls
* ------------------------------------------------------------------------
.include spice/lpf.spice

.param t_ramp=1u t_pd=2u t_end=12u
.csparam t_pd={t_pd} t_end={t_end} vmid={vdd/2} vlogic={vddd}

* ------------------------------------------------------------------------
* supplies and pd
* ------------------------------------------------------------------------
vdda  vdda   0  pwl(0 0 {t_ramp} {vdd})
vddd  vddd   0  pwl(0 0 {t_ramp} {vddd})
vpd   pd_src 0  pwl(0 0 {t_ramp} {vddd} {t_pd} {vddd} {t_pd+1n} 0)
rpd   pd_src pd 50
xbpd  pd 0 0 vddd vddd pd_a sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------
* bias, filter and banks at code 32
* ------------------------------------------------------------------------
xbias pd_a vddd iop icmp bias_ok vdda 0 bias
xlpf  vgp vgn outp outn iop pd_a vdda 0 lpf
xcaps xp xn vgp vgn outp outn vrep 0 cap_core
xbank inp inn xp xn vgp vgn outp outn vrep
+     c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 vdda 0 rbank_core

* code lines
rc0   0    c0   100
rc1   0    c1   100
rc2   0    c2   100
rc3   0    c3   100
rc4   0    c4   100
rc5   vddd c5   100
rb0   vddd cb0  100
rb1   vddd cb1  100
rb2   vddd cb2  100
rb3   vddd cb3  100
rb4   vddd cb4  100
rb5   0    cb5  100

* comparator bias input, diode NMOS at about 10 uA
xlcmp icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cok   bias_ok 0 15f

* ------------------------------------------------------------------------
* mux source and ADC sampling network
* ------------------------------------------------------------------------
vcm   cm   0  pwl(0 0 {t_ramp} {vdd/2})
rinp  cm   inp  100
rinn  cm   inn  100

rlp   outp lp  200
clp   lp   0   2p
rln   outn ln  200
cln   ln   0   2p

* ------------------------------------------------------------------------
* estimated wire loads, as in the top level
* ------------------------------------------------------------------------
cwip  inp  0  40f
cwin  inn  0  40f
cwiop iop  0  30f
cwcmp icmp 0  30f
cwpd  pd_a 0  40f

.tran 1n {t_end} 0 2n

.control
save v(pd_a) v(outp) v(outn)
run

* ------------------------------------------------------------------------
* output common mode settling
* ------------------------------------------------------------------------
* A failed measure keeps its old value, so each starts at -1 and is tested.
let vcm = (v(outp) + v(outn)) / 2
let band_hi = vmid + 0.05
let band_lo = vmid - 0.05
let logic_half = vlogic / 2
let t_fall = -1
let t_hi = -1
let t_lo = -1
let vcm_fall = -1
let vcm_tail_max = 1e3
let vcm_tail_min = -1e3
meas tran t_fall when v(pd_a)=$&logic_half fall=1
meas tran t_hi when vcm=$&band_hi cross=last
meas tran t_lo when vcm=$&band_lo cross=last

* tail of the record, which must sit inside the band
let t_tail = t_end - 1u
meas tran vcm_tail_max max vcm from=$&t_tail to=$&t_end
meas tran vcm_tail_min min vcm from=$&t_tail to=$&t_end

if t_fall le 0
  echo "t_cm_us failed: pd never fell"
else
  meas tran vcm_fall find vcm at=$&t_fall
  let t_last = t_hi
  if t_lo gt t_last
    let t_last = t_lo
  end
  let vcm_pd_fall_v = vcm_fall
  echo "vcm_pd_fall_v = $&vcm_pd_fall_v"
  if vcm_tail_max gt band_hi or vcm_tail_min lt band_lo
    echo "t_cm_us failed: output common mode outside vdda/2 +- 50 mV at the end of the run"
  else
    if t_last gt t_fall
      let t_cm_us = 1e6 * (t_last - t_fall)
      echo "t_cm_us = $&t_cm_us"
    else
      if vcm_fall le band_hi and vcm_fall ge band_lo
        let t_cm_us = 0
        echo "t_cm_us = $&t_cm_us"
      else
        echo "t_cm_us failed: no band crossing found after pd fell"
      end
    end
  end
end
.endc
.end
