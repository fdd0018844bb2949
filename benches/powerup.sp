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
* order 3: both ramp together to v_stall, just above the rising threshold
*          of bias_ok at slow (mean plus 3 sigma), stay there through the
*          whole tuning, then rise to the corner's supply over 10 us
* order 4: both ramp together, then vddd alone dips by 100 mV for 50 ns,
*          with 10 ns edges, after ready
.param order=0 t_ramp=20u
.param t_logic={order == 1 ? t_ramp : 1n}
.param t_dip={order == 1 ? 45u : (order == 3 ? 70u : (order == 4 ? 32u : 30u))}
.param v_dip={order == 2 ? 0 : (order == 4 ? vddd - 0.1 : vddd)}
.param t_edge={order == 4 ? 10n : 0.5u} t_low={order == 4 ? 50n : 1.5u}
.param v_stall=1.56 t_rise=10u
.param t_hold={order == 3 ? 36u : t_logic + t_ramp + 1u}
.param v_drop={order == 3 ? v_stall - vdd : 0}
.param v_drop_logic={order == 3 ? v_stall - vddd : 0}
* The measurement starts once the last tuning of each order is done.
.param t_step={order == 0 ? 34u : (order == 1 ? 55u : (order == 2 ? 48u : (order == 3 ? 50u : 40u)))}
.param f_tone=1Meg v_step=0.2 v_tone=0.2
.csparam t_wake=0 t_base_from={t_step-1u} t_base_to={t_step}
.csparam t_fit_from={t_step+3u} t_fit_to={t_step+5u} f_tone={f_tone} vsup={vddd}
.csparam dip_case={order == 4} t_dip_at={t_dip}

vdda vdda sa pwl(0 0 {t_ramp} {vdd})
vddd vddd sd pwl(0 0 {t_logic} 0 {t_logic+t_ramp} {vddd} {t_dip} {vddd} {t_dip+t_edge} {v_dip}
+               {t_dip+t_edge+t_low} {v_dip} {t_dip+2*t_edge+t_low} {vddd})

* stall of order 3, in series with both ramps
vsa   sa  0 pwl(0 0 {t_ramp} {v_drop} {t_hold} {v_drop} {t_hold+t_rise} 0)
vsd   sd  0 pwl(0 0 {t_logic+t_ramp} {v_drop_logic} {t_hold} {v_drop_logic} {t_hold+t_rise} 0)

vpd   pd_src 0 0
rpd   pd_src pd 50

.include benches/harness.inc
.tran 1n {t_step+5u} 0 5n
.include benches/wake_measure.inc

* ------------------------------------------------------------------------
* ready and code across the dip of order 4
* ------------------------------------------------------------------------
.control
if dip_case gt 0
  let m_rise = -1
  meas tran m_rise when v(ready)=$&half rise=1
  let t_before = t_dip_at - 0.5e-6
  if m_rise gt 0 & m_rise lt t_before
    let t_end = t_dip_at + 5e-6
    let m_low = -1
    let rise_end = m_rise + 10e-9
    meas tran m_low min v(ready) from=$&rise_end to=$&t_end
    let ready_falls = m_low lt half
    echo "ready_falls = $&ready_falls"
    meas tran a0 find v(code0) at=$&t_before
    meas tran a1 find v(code1) at=$&t_before
    meas tran a2 find v(code2) at=$&t_before
    meas tran a3 find v(code3) at=$&t_before
    meas tran a4 find v(code4) at=$&t_before
    meas tran a5 find v(code5) at=$&t_before
    meas tran z0 find v(code0) at=$&t_end
    meas tran z1 find v(code1) at=$&t_end
    meas tran z2 find v(code2) at=$&t_end
    meas tran z3 find v(code3) at=$&t_end
    meas tran z4 find v(code4) at=$&t_end
    meas tran z5 find v(code5) at=$&t_end
    let code_before = (a0 gt half) + 2 * (a1 gt half) + 4 * (a2 gt half) + 8 * (a3 gt half) + 16 * (a4 gt half) + 32 * (a5 gt half)
    let code_after = (z0 gt half) + 2 * (z1 gt half) + 4 * (z2 gt half) + 8 * (z3 gt half) + 16 * (z4 gt half) + 32 * (z5 gt half)
    let code_shift = code_after - code_before
    echo "code_before_dip = $&code_before"
    echo "code_shift = $&code_shift"
  else
    echo "ready_falls failed: ready did not rise before the dip"
  end
end
.endc
.end
