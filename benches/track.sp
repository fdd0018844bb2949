* ------------------------------------------------------------------------
* track.sp    replica crossing time against lpf cutoff, all codes
* ------------------------------------------------------------------------
* use = 0: every code at the corner's own capacitors.
* use = 1: at each code every 1 pF unit of the filter and the replica is
* scaled by one factor, as a process shift would scale it, so that the
* lpf's cutoff sits within 1 % of 1 MHz.
.param use = 0
.include benches/track_circuit.inc

* The operating point converges only by gmin stepping, so the plain Newton
* attempt, which takes three times as long to fail, is skipped.
.option noopiter
.csparam in_use = {use} edge = {sw_cap_mim_dw*1e6}

* The factor lengthens the plate lc = l + edge in the kit's MIM model
* itself, so that it reaches the drawn and extracted array as it reaches
* the schematic. The kit's sw_cap_mim_ca cannot be set from a deck, since
* ngspice keeps its first definition and alterparam cannot parse it. Only
* the 22.21 um units are scaled, through a weight of 1 at that size and 0
* from 1 nm off, because the op-amp's, the comparator's and the bias
* block's own MIM capacitors are no part of the tuned RC products. The
* expression must not begin with a parenthesis, which alterparam drops.

.control
* Figures carried from one code to the next are kept in variables, since
* every analysis starts a plot of its own.
set scale_now = 1
set fc_last = 1e6
set unit_size = "(abs(l-22.21)+abs(w-22.21))"
set unit_weight = "(1-1000*$unit_size+abs(1-1000*$unit_size))/2"
let k = 0
while k < 64

  * In use, each code's factor is predicted from the last code's cutoff and
  * the bank's nominal 1.15 % step, so the cutoff lands near 1 MHz with one
  * reset. The first code finds its factor from a run at the corner's own units.
  let unit_scale = $scale_now
  if in_use > 0.5 and k > 0
    let unit_scale = $scale_now * $fc_last / 1e6 * (1 + 0.0115 * k) / (1 + 0.0115 * (k - 1))
  end
  set scale_now = "$&unit_scale"
  alterparam code = $&k
  if in_use > 0.5
    let stretch = unit_scale - 1
    alterparam sky130_fd_pr__cap_mim_m3_1 lc = {l*(1+$&stretch*$unit_weight)+$&edge*(1+$&stretch*$unit_weight)}
  end
  reset
  save v(outp) v(outn) v(comp_b) v(vrep) v(vhalf)

  * cutoff, -3 dB from the gain at 10 kHz, on a grid of 1.2 % steps
  let fc = -1
  ac dec 200 10k 2Meg
  let gain = db(v(outp) - v(outn))
  let g3 = gain[0] - 3.0103
  meas ac fc when gain=$&g3 fall=1
  if in_use > 0.5 and k = 0
    let first_scale = fc / 1e6
    set scale_now = "$&first_scale"
    let stretch = first_scale - 1
    alterparam sky130_fd_pr__cap_mim_m3_1 lc = {l*(1+$&stretch*$unit_weight)+$&edge*(1+$&stretch*$unit_weight)}
    reset
    save v(outp) v(outn) v(comp_b) v(vrep) v(vhalf)
    let fc = -1
    ac dec 200 10k 2Meg
    let gain = db(v(outp) - v(outn))
    let g3 = gain[0] - 3.0103
    meas ac fc when gain=$&g3 fall=1
  end
  set fc_last = "$&fc"
  echo "$&k $&fc $scale_now" >> track_filter.txt

  * magnitude response at three codes, for the datasheet
  let response_db = gain
  set wr_singlescale
  set wr_vecnames
  if in_use < 0.5 and k = 0
    wrdata track_response_0.txt response_db
  end
  if in_use < 0.5 and k = 32
    wrdata track_response_32.txt response_db
  end
  if in_use < 0.5 and k = 63
    wrdata track_response_63.txt response_db
  end

  * replica charge from the release of the discharge switch
  alter ven dc = $&analog
  alter vpdf dc = $&analog
  tran 5n 800n 0 5n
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
