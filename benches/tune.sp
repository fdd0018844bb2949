* ------------------------------------------------------------------------
* tune.sp    whole macro: wake-up, tuning and tone test
* ------------------------------------------------------------------------
.include spice/orchid_tune.spice

* pulse 1: pd is raised again for 1 us in the third SAR period and the
* wake-up counts from its fall. At tt that period runs from 8.13 to 8.75 us
* (code lines of the tune bench's wake record), so the pulse starts in its
* charge phase, and the measurement waits for the second tuning.
.param pulse=0 t_pulse=8.44u t_pulse_len=1u
.param t_ramp=1u t_pd=2u f_tone=1Meg v_step=0.2 v_tone=0.2
.param t_step={pulse == 1 ? 25u : 20u}
.param t_pd_fall={pulse == 1 ? t_pulse + t_pulse_len : t_pd}
.csparam t_wake={t_pd_fall+0.5n} t_base_from={t_step-1u} t_base_to={t_step}
.csparam t_fit_from={t_step+3u} t_fit_to={t_step+5u} f_tone={f_tone} vsup={vddd}

vdda  vdda 0 pwl(0 0 {t_ramp} {vdd})
vddd  vddd 0 pwl(0 0 {t_ramp} {vddd})
vpd   pd_src 0 pwl(0 0 {t_ramp} {vddd} {t_pd} {vddd} {t_pd+1n} 0
+                  {t_pulse} 0 {t_pulse+1n} {pulse*vddd}
+                  {t_pulse+t_pulse_len} {pulse*vddd} {t_pulse+t_pulse_len+1n} 0)
rpd   pd_src pd 50

.include benches/harness.inc
.tran 1n {t_step+5u} 0 5n
.include benches/wake_measure.inc
.end
