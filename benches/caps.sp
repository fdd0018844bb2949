* ------------------------------------------------------------------------
* caps.sp    replica and filter capacitance ratio of the array
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* array and port sources
* ------------------------------------------------------------------------
* Each port is held by a source of its own, whose current gives the
* capacitances at 1 MHz. vss is the ground. The filter's nodes sit at
* their common mode and vrep at the comparator's threshold, both vdd/2.
vsxp   xp    0  dc {vdd/2} ac 0
vsxn   xn    0  dc {vdd/2} ac 0
vsgp   vgp   0  dc {vdd/2} ac 0
vsgn   vgn   0  dc {vdd/2} ac 0
vsop   outp  0  dc {vdd/2} ac 0
vson   outn  0  dc {vdd/2} ac 0
vsrep  vrep  0  dc {vdd/2} ac 0
xcore  xp xn vgp vgn outp outn vrep 0 cap_core

.control
* Each run sweeps three points around 1 MHz, so that each measure finds
* its value at a point and not at the end of the sweep. A measure that
* fails leaves its -1 in the plot of the run, which is read at the end.
set failed = 0

* ------------------------------------------------------------------------
* C1, X nodes driven differentially
* ------------------------------------------------------------------------
alter vsxp acmag = 0.5
alter vsxn acmag = 0.5
alter @vsxn[acphase] = 180
ac lin 3 0.99meg 1.01meg
let c1p_f = imag(-i(vsxp)/v(xp))/(2*pi*frequency)
let c1n_f = imag(-i(vsxn)/v(xn))/(2*pi*frequency)
let c1p = -1
let c1n = -1
meas ac c1p find c1p_f at=1e6
meas ac c1n find c1n_f at=1e6
set plot_c1 = $curplot
alter vsxp acmag = 0
alter vsxn acmag = 0
alter @vsxn[acphase] = 0

* ------------------------------------------------------------------------
* C2p, outp driven, current into vgp
* ------------------------------------------------------------------------
alter vsop acmag = 1
ac lin 3 0.99meg 1.01meg
let c2p_f = imag(i(vsgp)/v(outp))/(2*pi*frequency)
let c2p = -1
meas ac c2p find c2p_f at=1e6
set plot_c2p = $curplot
alter vsop acmag = 0

* ------------------------------------------------------------------------
* C2n, outn driven, current into vgn
* ------------------------------------------------------------------------
alter vson acmag = 1
ac lin 3 0.99meg 1.01meg
let c2n_f = imag(i(vsgn)/v(outn))/(2*pi*frequency)
let c2n = -1
meas ac c2n find c2n_f at=1e6
set plot_c2n = $curplot
alter vson acmag = 0

* ------------------------------------------------------------------------
* Crep, vrep driven
* ------------------------------------------------------------------------
alter vsrep acmag = 1
ac lin 3 0.99meg 1.01meg
let crep_f = imag(-i(vsrep)/v(vrep))/(2*pi*frequency)
let crep = -1
meas ac crep find crep_f at=1e6
set plot_crep = $curplot
alter vsrep acmag = 0

* ------------------------------------------------------------------------
* capacitances
* ------------------------------------------------------------------------
* A capacitance at or below zero is a failed run or a port left open.
let c1p_pf  = 1e12*{$plot_c1}.c1p
let c1n_pf  = 1e12*{$plot_c1}.c1n
let c2p_pf  = 1e12*{$plot_c2p}.c2p
let c2n_pf  = 1e12*{$plot_c2n}.c2n
let crep_pf = 1e12*{$plot_crep}.crep
if c1p_pf > 0
  echo "c1p_pf = $&c1p_pf"
else
  echo "c1p_pf failed: no positive capacitance at 1 MHz"
  set failed = 1
end
if c1n_pf > 0
  echo "c1n_pf = $&c1n_pf"
else
  echo "c1n_pf failed: no positive capacitance at 1 MHz"
  set failed = 1
end
if c2p_pf > 0
  echo "c2p_pf = $&c2p_pf"
else
  echo "c2p_pf failed: no positive capacitance at 1 MHz"
  set failed = 1
end
if c2n_pf > 0
  echo "c2n_pf = $&c2n_pf"
else
  echo "c2n_pf failed: no positive capacitance at 1 MHz"
  set failed = 1
end
if crep_pf > 0
  echo "crep_pf = $&crep_pf"
else
  echo "crep_pf failed: no positive capacitance at 1 MHz"
  set failed = 1
end

* ------------------------------------------------------------------------
* ratio error of each half and the worse one
* ------------------------------------------------------------------------
if $failed = 0
  let units = 148/sqrt(16*72)
  let error_p = 100*(crep_pf/sqrt(c2p_pf*c1p_pf)/units - 1)
  let error_n = 100*(crep_pf/sqrt(c2n_pf*c1n_pf)/units - 1)
  echo "ratio_error_p_pct = $&error_p"
  echo "ratio_error_n_pct = $&error_n"
  if abs(error_p) >= abs(error_n)
    echo "ratio_error_pct = $&error_p"
  else
    echo "ratio_error_pct = $&error_n"
  end
else
  echo "ratio_error_pct failed: a capacitance is missing"
end
.endc
.end
