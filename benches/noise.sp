* ------------------------------------------------------------------------
* noise.sp    filter output noise at code 32
* ------------------------------------------------------------------------
.include spice/lpf.spice

* ------------------------------------------------------------------------
* supply and bias
* ------------------------------------------------------------------------
vdd   vdd   0     {vdd}
vpd   pd    0     0

* ib from the bias block, whose noise reaches the op-amp as in the macro
xbias pd    vdd   ib    icmp  ok   vdd  0 bias

* comparator output into a diode
xlcmp icmp  icmp  0     0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------
* filter at code 32
* ------------------------------------------------------------------------
* mux source, 100 ohm per side at vdd/2, noise input on the p side
vcm   cm    0     {vdd/2}
vsig  sp    cm    dc 0 ac 1
rmp   sp    inp   100
rmn   cm    inn   100

xf    vgp   vgn   outp  outn ib   pd   vdd 0 lpf
xcap  xp    xn    vgp   vgn  outp outn vrep 0 cap_core
xbank inp   inn   xp    xn   vgp  vgn  outp outn vrep
+     0 0 0 0 0 vdd  vdd vdd vdd vdd vdd 0  vdd 0 rbank_core

* ADC sampling network
rlp   outp  lp    200
rln   outn  ln    200
xclp  lp    0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcln  ln    0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* The sparse solver is named because KLU gives wrong noise figures.
.options sparse

.control
noise v(outp,outn) vsig dec 50 10 1meg
setplot noise2
set vn_uvrms = -1
if length(onoise_total) = 1
  let vn_uvrms = 1e6*onoise_total
  set vn_uvrms = "$&vn_uvrms"
end

* The noise counts only with a passband gain within 5 % of one, since a weak
* or dead op-amp reads low noise.
ac lin 1 1k 1k
let gain_pass = mag(v(outp) - v(outn))
echo "gain_pass = $&gain_pass"
if $vn_uvrms < 0
  echo "vn_uvrms failed: no noise result"
else
  if abs(gain_pass - 1) > 0.05
    echo "vn_uvrms failed: passband gain $&gain_pass, not one within 5 %"
  else
    echo "vn_uvrms = $vn_uvrms"
  end
end
.endc
.end
