* ------------------------------------------------------------------------
* orchid_tune.spice    self-tuned 1 MHz MFB lowpass, top level
* ------------------------------------------------------------------------
.include spice/lpf.spice

.subckt orchid_tune vdda vssa vddd vssd inp inn outp outn clk_ref pd retune ready
+ code0 code1 code2 code3 code4 code5

* ------------------------------------------------------------------------
* analog blocks
* ------------------------------------------------------------------------
xbias   pd_a vddd iop icmp bias_ok_a vdda vssa                 bias
xlpf    vgp vgn outp outn iop pd_a vdda vssa                   lpf
xcaps   xp xn vgp vgn outp outn vrep vssa                      cap_core
xbanks  inp inn xp xn vgp vgn outp outn vrep
+       c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 vdda vssa    rbank_core
xrep    vrep vhalf dis_a en_a vdda vssa                        replica
xcmp    vrep vhalf comp_a en_a icmp vdda vssa                  comparator

* ------------------------------------------------------------------------
* inputs into the logic domain
* ------------------------------------------------------------------------
xbclk   clk_ref   vssd vssd vddd vddd clk_b      sky130_fd_sc_hd__buf_2
* pd reaches the analog blocks as well, so its buffer runs from vdda
xbpd    pd        vssa vssa vdda vdda pd_a       sky130_fd_sc_hd__buf_2
xbret   retune    vssd vssd vddd vddd retune_b   sky130_fd_sc_hd__buf_2
xbok    bias_ok_a vssd vssd vddd vddd bias_ok_b  sky130_fd_sc_hd__buf_2
xbcmp   comp_a    vssd vssd vddd vddd comp_b     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------
* tuning logic
* ------------------------------------------------------------------------
* tune_ctrl itself, compiled by make into build/rtl, runs in Icarus through d_cosim. The
* instance lists the wrapper's vector bits from the most significant down.
* One bridge threshold at half the supply. A band between two thresholds passes 0-X-1 to
* Icarus, where both steps are rising edges and the counters then miscount.
aadc    [comp_b retune_b bias_ok_b pd_a clk_b] [dcmp dret dok dpd dclk]      logic_in
adut    [dcmp dret dok dpd dclk] [drdy den ddis dc5 dc4 dc3 dc2 dc1 dc0]      tune_ctrl
adac    [drdy den ddis dc5 dc4 dc3 dc2 dc1 dc0]
+       [lrdy len ldis lc5 lc4 lc3 lc2 lc1 lc0]                                 logic_out

.model logic_in  adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model tune_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tune_ctrl_cosim.vvp"]
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)

* ------------------------------------------------------------------------
* drivers into the analog blocks
* ------------------------------------------------------------------------
* These run from vdda, so the bank switches' gate drive follows the analog
* supply. Driven from vddd at 1.62 V with vdda at 1.98 V, the switches at
* vdda/2 had 0.6 V of drive and the macro tuned 5 % low.
xdc0    lc0 vssa vssa vdda vdda c0    sky130_fd_sc_hd__buf_2
xdc1    lc1 vssa vssa vdda vdda c1    sky130_fd_sc_hd__buf_2
xdc2    lc2 vssa vssa vdda vdda c2    sky130_fd_sc_hd__buf_2
xdc3    lc3 vssa vssa vdda vdda c3    sky130_fd_sc_hd__buf_2
xdc4    lc4 vssa vssa vdda vdda c4    sky130_fd_sc_hd__buf_2
xdc5    lc5 vssa vssa vdda vdda c5    sky130_fd_sc_hd__buf_2
xdb0    lc0 vssa vssa vdda vdda cb0   sky130_fd_sc_hd__inv_2
xdb1    lc1 vssa vssa vdda vdda cb1   sky130_fd_sc_hd__inv_2
xdb2    lc2 vssa vssa vdda vdda cb2   sky130_fd_sc_hd__inv_2
xdb3    lc3 vssa vssa vdda vdda cb3   sky130_fd_sc_hd__inv_2
xdb4    lc4 vssa vssa vdda vdda cb4   sky130_fd_sc_hd__inv_2
xdb5    lc5 vssa vssa vdda vdda cb5   sky130_fd_sc_hd__inv_2
xdis    ldis vssa vssa vdda vdda dis_a  sky130_fd_sc_hd__buf_2
xden    len  vssa vssa vdda vdda en_a   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------
* output drivers
* ------------------------------------------------------------------------
xoc0    lc0  vssd vssd vddd vddd code0  sky130_fd_sc_hd__buf_2
xoc1    lc1  vssd vssd vddd vddd code1  sky130_fd_sc_hd__buf_2
xoc2    lc2  vssd vssd vddd vddd code2  sky130_fd_sc_hd__buf_2
xoc3    lc3  vssd vssd vddd vddd code3  sky130_fd_sc_hd__buf_2
xoc4    lc4  vssd vssd vddd vddd code4  sky130_fd_sc_hd__buf_2
xoc5    lc5  vssd vssd vddd vddd code5  sky130_fd_sc_hd__buf_2
xordy   lrdy vssd vssd vddd vddd ready  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------
* Routes between the blocks, 0.1 fF/um of met2 with fringe over a 400 um
* square macro. The extraction of the capacitor array carries the filter's
* nodes and vrep, that of the drawn core the code lines' runs past the
* banks, and that of the op-amp its own wiring, so none of these has a
* load here. iop and pd_a still run from the bias block and the pd buffer
* to the op-amp and the other blocks.
cwip    inp    vssa  40f
cwin    inn    vssa  40f
cwhalf  vhalf  vssa  20f
cwcmp   comp_a vssa  15f
cwiop   iop    vssa  30f
cwicmp  icmp   vssa  30f
cwok    bias_ok_a vssa 15f
cwpd    pd_a   vssa  40f
cwdis   dis_a  vssa  20f
cwen    en_a   vssa  30f
.ends orchid_tune
