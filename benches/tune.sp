* ------------------------------------------------------------------------
* tune.sp    whole macro: wake-up, tuning and tone test
* ------------------------------------------------------------------------
.include spice/orchid_tune.spice

.param t_ramp=1u t_pd=2u t_step=20u f_tone=1Meg v_step=0.2 v_tone=0.2
.csparam t_wake={t_pd+0.5n} t_base_from={t_step-1u} t_base_to={t_step}
.csparam t_fit_from={t_step+3u} t_fit_to={t_step+5u} f_tone={f_tone} vsup={vddd}

vdda  vdda 0 pwl(0 0 {t_ramp} {vdd})
vddd  vddd 0 pwl(0 0 {t_ramp} {vddd})
vpd   pd_src 0 pwl(0 0 {t_ramp} {vddd} {t_pd} {vddd} {t_pd+1n} 0)
rpd   pd_src pd 50

.include benches/harness.inc
.tran 1n {t_step+5u} 0 5n
.include benches/wake_measure.inc
.end
