d_cosim preflight: tune_ctrl in Icarus must leave reset and enable the comparator
* ------------------------------------------------------------------------
* d_cosim_preflight.sp    tune_ctrl through d_cosim, no kit needed
* ------------------------------------------------------------------------
* pd low and bias_ok high from the start, so en must rise within a few
* clocks. A missing code model, a wrong image or a dead co-simulator
* leaves en low.
vclk  clk  0 pulse(0 1.8 0 1n 1n 61.5n 125n)
vpd   pd   0 0
vok   ok   0 1.8
vret  ret  0 0
vcmp  cmp  0 0

aadc  [cmp ret ok pd clk] [dcmp dret dok dpd dclk]                      logic_in
adut  [dcmp dret dok dpd dclk] [drdy den ddis dc5 dc4 dc3 dc2 dc1 dc0]  tune_ctrl
adac  [drdy den ddis dc5 dc4 dc3 dc2 dc1 dc0]
+     [rdy en dis c5 c4 c3 c2 c1 c0]                                    logic_out

.model logic_in  adc_bridge(in_low=0.9 in_high=0.9)
.model tune_ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/tune_ctrl_cosim.vvp"]
.model logic_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)

.control
tran 5n 2u
let en_max = -1
meas tran en_max max v(en) from=1u to=2u
if en_max gt 0.9
  echo "d_cosim preflight: en rose, tune_ctrl runs in Icarus"
else
  echo "d_cosim preflight failed: en stayed low"
end
.endc
.end
