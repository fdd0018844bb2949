* ------------------------------------------------------------------------
* thd.sp    filter distortion at 100 kHz, codes 0 and 63
* ------------------------------------------------------------------------
.include spice/lpf.spice

* ------------------------------------------------------------------------
* supply and bias
* ------------------------------------------------------------------------
vdd   vdd   0     {vdd}
vpd   pd    0     0

* each op-amp takes its current from a bias block of its own, as in the macro
xbias0  pd     vdd    ib0    icmp0  ok0   vdd 0 bias
xbias63 pd     vdd    ib63   icmp63 ok63  vdd 0 bias

* comparator outputs into diodes
xlcmp0  icmp0  icmp0  0      0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp63 icmp63 icmp63 0      0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------
* mux source, 0.6 V differential peak at 100 kHz
* ------------------------------------------------------------------------
vsp   sp    0     dc {vdd/2} sin({vdd/2}  0.3 100k)
vsn   sn    0     dc {vdd/2} sin({vdd/2} -0.3 100k)

* ------------------------------------------------------------------------
* filter at code 0
* ------------------------------------------------------------------------
rm0p  sp    inp0  100
rm0n  sn    inn0  100
xf0   vgp0  vgn0  outp0 outn0 ib0 pd vdd 0 lpf
xcap0 xp0   xn0   vgp0  vgn0 outp0 outn0 vrep0 0 cap_core
xb0   inp0  inn0  xp0   xn0  vgp0  vgn0  outp0 outn0 vrep0
+     0 0 0 0 0 0  vdd vdd vdd vdd vdd vdd  vdd 0 rbank_core
rl0p  outp0 lp0   200
rl0n  outn0 ln0   200
xc0p  lp0   0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc0n  ln0   0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ------------------------------------------------------------------------
* filter at code 63
* ------------------------------------------------------------------------
rm63p sp    inp63 100
rm63n sn    inn63 100
xf63  vgp63 vgn63 outp63 outn63 ib63 pd vdd 0 lpf
xcap63 xp63 xn63  vgp63 vgn63 outp63 outn63 vrep63 0 cap_core
xb63  inp63 inn63 xp63  xn63  vgp63  vgn63  outp63 outn63 vrep63
+     vdd vdd vdd vdd vdd vdd  0 0 0 0 0 0  vdd 0 rbank_core
rl63p outp63 lp63 200
rl63n outn63 ln63 200
xc63p lp63  0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc63n ln63  0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Tight tolerances and a 5 ns step keep the simulator's own distortion
* far below -80 dBc. A kit RC divider read -257 dBc, and a 2.5 ns step
* or reltol 1e-4 moved the filter's figure by less than 0.01 dB.
.options reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save outp0 outn0 outp63 outn63

* 15 us start-up, then one period for the transform
tran 5n 25u 0 5n
let vd0 = v(outp0) - v(outn0)
let vd63 = v(outp63) - v(outn63)
set fourgridsize = 2000
set polydegree = 3
fourier 100k vd0 vd63

* ------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------
if length(thd11) = 1
  let thd_code0_dbc = 20*log10(thd11/100)
  let vout_code0_v = fourier11[1][1]
  echo "thd_code0_dbc = $&thd_code0_dbc"
  echo "vout_code0_v = $&vout_code0_v"
else
  echo "thd_code0_dbc: no Fourier result"
end
if length(thd12) = 1
  let thd_code63_dbc = 20*log10(thd12/100)
  let vout_code63_v = fourier12[1][1]
  echo "thd_code63_dbc = $&thd_code63_dbc"
  echo "vout_code63_v = $&vout_code63_v"
else
  echo "thd_code63_dbc: no Fourier result"
end

* The distortion counts only at 1.2 Vpp differential (0.6 V peak) within 5 %
* at both codes, since a weak or dead op-amp reads low distortion.
if length(thd11) = 1 and length(thd12) = 1
  let thd_dbc = max(thd_code0_dbc, thd_code63_dbc)
  let vout_code0_vpp = 2 * vout_code0_v
  let vout_code63_vpp = 2 * vout_code63_v
  echo "vout_code0_vpp = $&vout_code0_vpp"
  echo "vout_code63_vpp = $&vout_code63_vpp"
  if abs(vout_code0_vpp/1.2 - 1) > 0.05 or abs(vout_code63_vpp/1.2 - 1) > 0.05
    echo "thd_dbc failed: output of $&vout_code0_vpp and $&vout_code63_vpp Vpp, not 1.2 Vpp within 5 %"
  else
    echo "thd_dbc = $&thd_dbc"
  end
else
  echo "thd_dbc failed: no Fourier result"
end
.endc
.end
