* ------------------------------------------------------------------------
* track.sp    replica crossing time against lpf cutoff, all codes
* ------------------------------------------------------------------------
* use = 0: every code at the corner's own capacitors.
* use = 1: at each code every 1 pF unit of the filter and the replica is
* scaled by one factor, as a process shift would scale it, so that the
* lpf's cutoff sits at 1 MHz.
.param use = 0
.include benches/track_circuit.inc
.csparam in_use = {use} edge = {sw_cap_mim_dw*1e6}

.control
let side = 22.21
let k = 0
while k < 64
  alterparam code = $&k
  alterparam mim_unit side = $&side
  reset
  save v(outp) v(outn) v(comp_b) v(vrep) v(vhalf)
  let unit_scale = 1

  * cutoff, -3 dB from the gain at 1 Hz, found coarse and then on a fine grid
  let f_coarse = -1
  let fc = -1
  ac dec 20 1 10Meg
  let gain = db(v(outp) - v(outn))
  let g3 = gain[0] - 3.0103
  set reference = "$&g3"
  meas ac f_coarse when gain=$reference fall=1
  let f_low = 0.97 * f_coarse
  let f_high = 1.03 * f_coarse
  ac lin 61 $&f_low $&f_high
  let gain = db(v(outp) - v(outn))
  meas ac fc when gain=$reference fall=1

  * in use, units scaled to bring the cutoff to 1 MHz
  if in_use > 0.5
    let unit_scale = fc / 1e6
    let side_scaled = (side + edge) * sqrt(unit_scale) - edge
    alterparam mim_unit side = $&side_scaled
    reset
    save v(outp) v(outn) v(comp_b) v(vrep) v(vhalf)
    let fc = -1
    ac dec 20 1 10Meg
    let gain = db(v(outp) - v(outn))
    let g3 = gain[0] - 3.0103
    set reference = "$&g3"
    ac lin 61 0.97Meg 1.03Meg
    let gain = db(v(outp) - v(outn))
    meas ac fc when gain=$reference fall=1
  end
  echo "$&k $&fc $&unit_scale" >> track_filter.txt

  * replica charge from the release of the discharge switch
  tran 2n 800n 0 2n
  let t_vrep = -1
  let t_comp = -1
  meas tran t_vrep when v(vrep)=v(vhalf) rise=1
  meas tran t_comp when v(comp_b)=$&half rise=1
  let t_cross = t_vrep - t_release
  let t_out = t_comp - t_release
  echo "$&k $&t_cross $&t_out" >> track_replica.txt

  setplot const
  destroy all
  let k = k + 1
end
.endc
.end
