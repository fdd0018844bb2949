* ------------------------------------------------------------------------
* standby.sp    power-down current of the whole macro
* ------------------------------------------------------------------------
.include spice/orchid_tune.spice

* pd stays high and the clock runs, so the logic holds its own reset levels on dis and en.
.param t_ramp=1u t_from=8u t_to=10u t_step=1 f_tone=1Meg v_step=0 v_tone=0
.csparam t_from={t_from} t_to={t_to}

vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 pwl(0 0 {t_ramp} {vddd})
vpd   pd_src 0 pwl(0 0 {t_ramp} {vddd})
rpd   pd_src pd 50

.include benches/harness.inc
.tran 2n {t_to} 0 20n
.control
save i(vdda) i(vddd) v(ready)
run
meas tran i_analog avg i(vdda) from=$&t_from to=$&t_to
meas tran i_logic avg i(vddd) from=$&t_from to=$&t_to
meas tran ready_max max v(ready) from=$&t_from to=$&t_to
let idd_ua = -1e6 * i_analog
let idd_logic_ua = -1e6 * i_logic
echo "idd_ua = $&idd_ua"
echo "idd_logic_ua = $&idd_logic_ua"
echo "ready_max_v = $&ready_max"
.endc
.end
