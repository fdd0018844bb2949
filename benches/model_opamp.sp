* ------------------------------------------------------------------------
* model_opamp.sp    op-amp gain in the filter, and the MIM unit
* ------------------------------------------------------------------------
* Run by tools/model_bench.py, which puts the corner's header and cells
* ahead of this text.
.include spice/lpf.spice

vdd   vdd   0     {vdd}
vpd   pd    0     0

xbias  pd    vdd   ib    icmp  ok    vdd 0 bias
xlcmp  icmp  icmp  0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------
* filter at the mid code, loop broken at the op-amp's outputs
* ------------------------------------------------------------------------
vcm   cm    0     {vdd/2}
rmp   cm    inp   100
rmn   cm    inn   100

xamp  vgn   vgp   ap    an   outp outn ib pd vdd 0 opamp_fd
xcap  xp    xn    vgp   vgn  outp outn vrep  0 cap_core
xbank inp   inn   xp    xn   vgp  vgn  outp outn vrep
+     0 0 0 0 0 vdd  vdd vdd vdd vdd vdd 0  vdd 0 rbank_core

vtp   ap    outp  dc 0 ac 1
vtn   an    outn  dc 0 ac 1 180

rlp   outp  lp    200
rln   outn  ln    200
xclp  lp    0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcln  ln    0     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ------------------------------------------------------------------------
* one MIM unit
* ------------------------------------------------------------------------
vmim  mtop  0     dc 0 ac 1
xmim  mtop  0     mim_unit

.control
save ap an vgp vgn vmim#branch

ac lin 1 10 10
let amp = (v(ap) - v(an))/(v(vgn) - v(vgp))
let a0 = mag(amp)
echo "a0 = $&a0"

ac lin 1 1meg 1meg
let amp = (v(ap) - v(an))/(v(vgn) - v(vgp))
let amp_re = real(amp)
let amp_im = imag(amp)
let c_unit = -imag(i(vmim))/(2*pi*1e6)
echo "amp_re = $&amp_re"
echo "amp_im = $&amp_im"
echo "c_unit = $&c_unit"
.endc

.end
