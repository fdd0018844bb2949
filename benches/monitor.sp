* ------------------------------------------------------------------------
* monitor.sp    supply monitor thresholds against the other supply
* ------------------------------------------------------------------------

* The swept supply steps down to v_top, crosses the thresholds at 2 mV/us
* down to v_bottom and back, while the other supply sits at v_other. A
* delay of 0.5 us in a monitor moves its reading by 1 mV only.
.param v_other=1.62
.param v_top=1.6 v_bottom=1.42

* ------------------------------------------------------------------------
* supplies and power-down
* ------------------------------------------------------------------------
vsw   sweep 0 pwl(0 0 2u 1.8 6u 1.8 8u {v_top} 12u {v_top} 102u {v_bottom} 192u {v_top})
vfix  fix   0 pwl(0 0 2u {v_other})
rpd   0     pdi 1k
xbuf  pdi 0 0 fix fix pdo sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------
* vdda swept, then vddd swept
* ------------------------------------------------------------------------
xba   pdo fix   iopa icmpa oka sweep 0 bias
xbd   pdo sweep iopd icmpd okd fix   0 bias

* op-amp and comparator inputs, diode NMOS at 10 uA
xlopa iopa  iopa  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcma icmpa icmpa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlopd iopd  iopd  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmd icmpd icmpd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cloka oka 0 20f
clokd okd 0 20f

* ------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------
* Each threshold is read on the monitor's own output, so the filters of
* bias_ok do not move it.
.control
save v(sweep) v(xba.abad) v(xbd.dbad)
tran 20n 192u

* below half of the lowest swept supply
let half = 0.6

* vdda monitor
let m_taf = -1
let m_tar = -1
meas tran m_taf when v(xba.abad)=$&half rise=1 td=12u
meas tran m_tar when v(xba.abad)=$&half fall=1 td=102u
if m_taf > 0
  meas tran vdda_fall_v find v(sweep) at=$&m_taf
else
  echo "vdda_fall_v failed: the vdda monitor never fell"
end
if m_tar > 0
  meas tran vdda_rise_v find v(sweep) at=$&m_tar
else
  echo "vdda_rise_v failed: the vdda monitor never rose again"
end

* vddd monitor
let m_tdf = -1
let m_tdr = -1
meas tran m_tdf when v(xbd.dbad)=$&half rise=1 td=12u
meas tran m_tdr when v(xbd.dbad)=$&half fall=1 td=102u
if m_tdf > 0
  meas tran vddd_fall_v find v(sweep) at=$&m_tdf
else
  echo "vddd_fall_v failed: the vddd monitor never fell"
end
if m_tdr > 0
  meas tran vddd_rise_v find v(sweep) at=$&m_tdr
else
  echo "vddd_rise_v failed: the vddd monitor never rose again"
end
.endc

.end
