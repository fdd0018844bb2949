* ------------------------------------------------------------------------
* startup.sp    bias start-up, supply ramps and bias_ok filter
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* case a: dead state, 2 us ramp with pd high, pd falls at 6 us
* ------------------------------------------------------------------------
vsa   supa  0 pwl(0 0 2u {vdd})
vdda  vdda  supa 0
vddda vddda supa 0
vbufa bufa  supa 0
vpda  pdsa  0 pwl(0 0 2u {vdd} 6u {vdd} 6.001u 0)
rpda  pdsa  pdia 1k
xbufa pdia 0 0 bufa bufa pda sky130_fd_sc_hd__buf_2
xba   pda vddda iopa icmpa oka vdda 0 bias

* op-amp and comparator inputs, diode NMOS at 10 uA
vmopa iopa  iopma 0
xlopa iopma iopma 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcma icmpa icmpma 0
xlcma icmpma icmpma 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cloka oka 0 20f

* ------------------------------------------------------------------------
* case b: both supplies ramp over 20 us, pd held low
* ------------------------------------------------------------------------
vsb   supb  0 pwl(0 0 20u {vdd})
vbufb bufb  supb 0
rpdb  0     pdib 1k
xbufb pdib 0 0 bufb bufb pdb sky130_fd_sc_hd__buf_2
xbb   pdb supb iopb icmpb okb supb 0 bias
xlopb iopb iopb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmb icmpb icmpb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clokb okb 0 20f

* ------------------------------------------------------------------------
* cases c and d: vddd at 1.62 V dips by 100 mV for 50 ns at 10 us, then
* falls to 1.3 V at 20 us (c); vdda at the corner's supply does the same (d)
* ------------------------------------------------------------------------
vsc   supc  0 pwl(0 0 2u 1.62 10u 1.62 10.01u 1.52 10.05u 1.52 10.06u 1.62
+                 20u 1.62 20.01u 1.3)
vsd   supd  0 pwl(0 0 2u {vdd} 10u {vdd} 10.01u {vdd-0.1} 10.05u {vdd-0.1}
+                 10.06u {vdd} 20u {vdd} 20.01u 1.3)
vsfix fix   0 pwl(0 0 2u {vdd})
rpdc  0     pdic 1k
xbufc pdic 0 0 fix fix pdc sky130_fd_sc_hd__buf_2
xbc   pdc supc iopc icmpc okc fix  0 bias
xbd   pdc fix  iopd icmpd okd supd 0 bias
xlopc iopc iopc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmc icmpc icmpc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlopd iopd iopd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmd icmpd icmpd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clokc okc 0 20f
clokd okd 0 20f

* ------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------
.control
save v(pda) v(oka) v(okb) v(okc) v(okd) v(supb)
+ i(vdda) i(vddda) i(vmopa) i(vmcma)
tran 5n 26u

let half = vecmax(v(supb)) / 2

* pd current, supplies up, pd high
meas tran m_ipd_a avg i(vdda) from=4u to=6u
meas tran m_ipd_d avg i(vddda) from=4u to=6u
let idd_pd_ua = -1e6 * (m_ipd_a + m_ipd_d)
echo "idd_pd_ua = $&idd_pd_ua"

* start-up from pd falling
let m_tpd = -1
let m_tok = -1
meas tran m_tpd when v(pda)=$&half fall=1 td=5u
meas tran m_tok when v(oka)=$&half rise=1 td=5u
if m_tpd > 0 & m_tok > m_tpd
  let t_start_us = 1e6 * (m_tok - m_tpd)
  echo "t_start_us = $&t_start_us"
else
  echo "t_start_us failed: bias_ok never rose after pd fell"
end

* settled currents
meas tran m_iop avg i(vmopa) from=16u to=20u
meas tran m_icmp avg i(vmcma) from=16u to=20u
meas tran m_idd avg i(vdda) from=16u to=20u
let iop_ua = 1e6 * m_iop
let icmp_ua = 1e6 * m_icmp
let idd_on_ua = -1e6 * m_idd
echo "iop_ua = $&iop_ua"
echo "icmp_ua = $&icmp_ua"
echo "idd_on_ua = $&idd_on_ua"

* power-up ramp, timed from the start of the ramp
let m_tramp = -1
meas tran m_tramp when v(okb)=$&half rise=1
if m_tramp > 0
  let t_start_ramp_us = 1e6 * m_tramp
  echo "t_start_ramp_us = $&t_start_ramp_us"
  meas tran vdd_at_ok_v find v(supb) at=$&m_tramp
else
  echo "t_start_ramp_us failed: bias_ok never rose during the ramp"
end

* dips of 100 mV for 50 ns, bias_ok held high
* bias_ok of case d runs from the dipping vdda, so it is read against 0.65 V.
let m_okc = -1
let m_okd = -1
let m_dipc = -1
let m_dipd = -1
meas tran m_okc find v(okc) at=9.9u
meas tran m_okd find v(okd) at=9.9u
meas tran m_dipc min v(okc) from=9.9u to=12u
meas tran m_dipd min v(okd) from=9.9u to=12u
if m_okc > half & m_okd > half & m_dipc > -0.5 & m_dipd > -0.5
  let dip_ok_falls = (m_dipc lt half) + (m_dipd lt 0.65)
  echo "dip_ok_falls = $&dip_ok_falls"
else
  echo "dip_ok_falls failed: bias_ok was not high before the dips"
end

* supply lost at 20 us, bias_ok falls after the filter
let m_lossc = -1
let m_lossd = -1
meas tran m_lossc when v(okc)=$&half fall=1 td=12u
meas tran m_lossd when v(okd)=0.65 fall=1 td=12u
if m_lossc > 20u & m_lossd > 20u
  let t_loss_vddd_us = 1e6 * (m_lossc - 20.01u)
  let t_loss_vdda_us = 1e6 * (m_lossd - 20.01u)
  echo "t_loss_vddd_us = $&t_loss_vddd_us"
  echo "t_loss_vdda_us = $&t_loss_vdda_us"
else
  echo "t_loss_us failed: bias_ok did not fall once, after the loss"
end
.endc

.end
