* ------------------------------------------------------------------------
* wake_measure.inc    ready time, code, power and tone record
* ------------------------------------------------------------------------
* The including deck sets these .csparam values: t_wake (time that wake-up counts from),
* t_base_from, t_base_to (input at zero differential, ready high), t_fit_from, t_fit_to
* (steady step plus tone), f_tone and vsup. tools/tune_fit.py reads the two files written here.
.control
save v(inp) v(inn) v(outp) v(outn) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(vdda) v(vddd) i(vdda) i(vddd) v(pd) v(xdut.vrep) v(xdut.vhalf)
run

let half = vsup / 2
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=last
if t_ready gt 0

  * ready time and final code
  let t_ready_us = (t_ready - t_wake) * 1e6
  echo "t_ready_us = $&t_ready_us"
  meas tran b0 find v(code0) at=$&t_base_to
  meas tran b1 find v(code1) at=$&t_base_to
  meas tran b2 find v(code2) at=$&t_base_to
  meas tran b3 find v(code3) at=$&t_base_to
  meas tran b4 find v(code4) at=$&t_base_to
  meas tran b5 find v(code5) at=$&t_base_to
  let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half)
  echo "code = $&code"

  * power while tuning and after ready, the larger counts
  let power = -(v(vdda) * i(vdda) + v(vddd) * i(vddd))
  let t_sar = t_ready - 4.375e-6
  meas tran p_tuning avg power from=$&t_sar to=$&t_ready
  meas tran p_ready avg power from=$&t_base_from to=$&t_base_to
  let power_mw = 1e3 * p_tuning
  if p_ready gt p_tuning
    let power_mw = 1e3 * p_ready
  end
  echo "power_mw = $&power_mw"
  let p_tuning_mw = 1e3 * p_tuning
  echo "power_tuning_mw = $&p_tuning_mw"
  let p_ready_mw = 1e3 * p_ready
  echo "power_ready_mw = $&p_ready_mw"

  * tone record for the fit
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let ready = v(ready)
  set wr_vecnames
  set wr_singlescale
  wrdata tune_wave.txt vin vout ready

  * wake-up sequence, for the datasheet
  let pd_level = v(pd)
  let replica = v(xdut.vrep)
  let threshold = v(xdut.vhalf)
  let code_level = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half)
  wrdata tune_wake.txt pd_level replica threshold code_level ready
  echo "$&t_base_from $&t_base_to $&t_fit_from $&t_fit_to $&f_tone $&vsup" > tune_windows.txt
else
  echo "ready never rose"
end
.endc
