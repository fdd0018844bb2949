* ------------------------------------------------------------------------
* harness.inc    clock, input, macro and its loads
* ------------------------------------------------------------------------
* The including deck sets t_ramp (supply ramp), t_step, f_tone, v_step and v_tone, and drives
* the nets vdda, vddd and pd.

* 8 MHz reference and retune pad, each through 50 ohm with 1 ns edges
vclk  clk_src 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
rclk  clk_src clk_ref 50
vret  ret_src 0 0
rret  ret_src retune 50

* mux at vdd/2, 100 ohm per side, DC step and tone from t_step
vcm   cm 0 pwl(0 0 {t_ramp} {vdd/2})
vsp   sp cm pwl(0 0 {t_step} 0 {t_step+1n} {v_step/2})
vtp   tp sp sin(0 {v_tone/2} {f_tone} {t_step})
rinp  tp inp 100
vsn   sn cm pwl(0 0 {t_step} 0 {t_step+1n} {-v_step/2})
vtn   tn sn sin(0 {-v_tone/2} {f_tone} {t_step})
rinn  tn inn 100

xdut  vdda 0 vddd 0 inp inn outp outn clk_ref pd retune ready
+     code0 code1 code2 code3 code4 code5 orchid_tune

* ADC sampling network
rlp   outp lp 200
clp   lp 0 2p
rln   outn ln 200
cln   ln 0 2p

* logic outputs into 10 fF of wiring each
cready ready 0 10f
cc0   code0 0 10f
cc1   code1 0 10f
cc2   code2 0 10f
cc3   code3 0 10f
cc4   code4 0 10f
cc5   code5 0 10f
