* ------------------------------------------------------------------------
* powerup.sp    supplies ramp with pd held low
* ------------------------------------------------------------------------
.include spice/orchid_tune.spice

* ------------------------------------------------------------------------
* supply order
* ------------------------------------------------------------------------
* order 0: vdda and vddd ramp together over 20 us
* order 1: vdda ramps first, vddd over the next 20 us
* order 2: both ramp together, then vddd alone dips to 0 V for 2 us
* order 3: both ramp together to v_stall, just above the bias_ok threshold
*          at slow, stay there through the whole tuning, then rise to the
*          corner's supply over 10 us
.param order=0 t_ramp=20u
.param t_logic={order == 1 ? t_ramp : 1n}
.param t_dip={order == 1 ? 45u : (order == 3 ? 70u : 30u)}
.param v_dip={order == 2 ? 0 : vddd}
.param v_stall=1.52 t_rise=10u
.param t_hold={order == 3 ? 36u : t_logic + t_ramp + 1u}
.param v_drop={order == 3 ? v_stall - vdd : 0}
.param v_drop_logic={order == 3 ? v_stall - vddd : 0}
* The measurement starts once the last tuning of each order is done.
.param t_step={order == 0 ? 34u : (order == 1 ? 55u : (order == 2 ? 48u : 50u))}
.param f_tone=1Meg v_step=0.2 v_tone=0.2
.csparam t_wake=0 t_base_from={t_step-1u} t_base_to={t_step}
.csparam t_fit_from={t_step+3u} t_fit_to={t_step+5u} f_tone={f_tone} vsup={vddd}

vdda vdda sa pwl(0 0 {t_ramp} {vdd})
vddd vddd sd pwl(0 0 {t_logic} 0 {t_logic+t_ramp} {vddd} {t_dip} {vddd} {t_dip+0.5u} {v_dip}
+               {t_dip+2u} {v_dip} {t_dip+2.5u} {vddd})

* stall of order 3, in series with both ramps
vsa   sa  0 pwl(0 0 {t_ramp} {v_drop} {t_hold} {v_drop} {t_hold+t_rise} 0)
vsd   sd  0 pwl(0 0 {t_logic+t_ramp} {v_drop_logic} {t_hold} {v_drop_logic} {t_hold+t_rise} 0)

vpd   pd_src 0 0
rpd   pd_src pd 50

.include benches/harness.inc
.tran 1n {t_step+5u} 0 5n
.include benches/wake_measure.inc
.end
