* ------------------------------------------------------------------------
* opamp_fd.spice    two-stage Miller op-amp with CMFB
* ------------------------------------------------------------------------

* The CMFB senses the outputs through pins of its own, vsp and vsm, which
* the lpf joins to vop and vom. A bench can then break both loops at the
* outputs on the drawn and extracted op-amp as on this schematic.

.subckt opamp_fd vip vim vop vom vsp vsm ib pd vdd vss
xcore vip vim vop vom cmfb ib pd vdd vss opamp_core
xcmfb vsp vsm cmfb ib pd vdd vss opamp_cmfb
.ends opamp_fd

* ------------------------------------------------------------------------
* amplifier
* ------------------------------------------------------------------------
.subckt opamp_core vip vim vop vom cmfb ib pd vdd vss

* power-down
xpdp  pdb    pd     vdd    vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdn  pdb    pd     vss    vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
xsib  ib     pd     vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xs1p  n1p    pdb    vdd    vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xs1m  n1m    pdb    vdd    vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* bias input, 7.1 uA at slow to 15.7 uA at fast from the bias block
xmb0  ib     ib     vss    vss sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* first stage
* tail 10 x ib, 0.14 V above Vdsat at slow with the pair below
xm0   tail   ib     vss    vss sky130_fd_pr__nfet_01v8     w=40   l=0.5  nf=10 ad=5.8   as=6.96  pd=42.9  ps=51.48
* low threshold at 0.28 uA/um (gm/ID 27 at slow), which holds the tail at
* 0.21 V with the input common mode at 0.81 V
xm1p  n1p    vip    tail   vss sky130_fd_pr__nfet_01v8_lvt w=120  l=0.5  nf=24 ad=17.4  as=18.85 pd=127   ps=137.5
xm1m  n1m    vim    tail   vss sky130_fd_pr__nfet_01v8_lvt w=120  l=0.5  nf=24 ad=17.4  as=18.85 pd=127   ps=137.5
* The whole load is driven by the CMFB, so that no fixed load current can
* hold the outputs at vss while the input pair sits below threshold.
* L 0.25 lifts the CMFB node by 0.1 V, which the error pair needs at slow
xm4p  n1p    cmfb   vdd    vdd sky130_fd_pr__pfet_01v8     w=22   l=0.25 nf=4  ad=3.19  as=4.785 pd=23.16 ps=34.74
xm4m  n1m    cmfb   vdd    vdd sky130_fd_pr__pfet_01v8     w=22   l=0.25 nf=4  ad=3.19  as=4.785 pd=23.16 ps=34.74

* second stage, 30 x ib each
* L 0.2 takes 0.16 V off Vsg at slow, so the first-stage output sits at
* 0.57 V. At L 0.15 the device leaks 10 nA/um in power-down at fast.
xm5p  vop    n1p    vdd    vdd sky130_fd_pr__pfet_01v8     w=192  l=0.2  nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9
xm5m  vom    n1m    vdd    vdd sky130_fd_pr__pfet_01v8     w=192  l=0.2  nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9
xm6p  vop    ib     vss    vss sky130_fd_pr__nfet_01v8     w=120  l=0.5  nf=30 ad=17.4  as=18.56 pd=128.7 ps=137.3
xm6m  vom    ib     vss    vss sky130_fd_pr__nfet_01v8     w=120  l=0.5  nf=30 ad=17.4  as=18.56 pd=128.7 ps=137.3

* start-up
* After pd falls the outputs can collapse to vss, where the input pair sits
* below threshold. While both outputs are low, det pulls the first-stage
* nodes down, so the second stage lifts the outputs to the CMFB's reach.
* pull-up of 0.3 uA (slow) to 0.8 uA (fast), open in power-down
xsup  det    pd     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
* det falls once either output passes 0.54 V (fast) to 0.65 V (slow)
xsdp  det    vop    vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsdm  det    vom    vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsof  det    pd     vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
* 36 uA each while det is high
xskp  n1p    det    vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xskm  n1m    det    vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42

* Miller capacitors, one 0.6 pF plate each, for a GBW of 195 MHz at slow
* with the filter as load. The 1.6 kohm nulling resistors put the zero in
* the left half plane near the unity-gain frequency.
xrzp  n1p    zp     vss        sky130_fd_pr__res_high_po   w=1.41 l=6.6
xrzm  n1m    zm     vss        sky130_fd_pr__res_high_po   w=1.41 l=6.6
xccp  zp     vop               sky130_fd_pr__cap_mim_m3_1  w=17.17 l=17.17
xccm  zm     vom               sky130_fd_pr__cap_mim_m3_1  w=17.17 l=17.17

.ends opamp_core

* ------------------------------------------------------------------------
* common-mode feedback
* ------------------------------------------------------------------------
.subckt opamp_cmfb vop vom cmfb ib pd vdd vss

* power-down
xpdp  pdb    pd     vdd    vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdn  pdb    pd     vss    vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
xsfb  cmfb   pdb    vdd    vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrf  cmref  pdb    vdd    vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrc  vref   pd     vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* output sense, 60 kohm per side with a 0.2 pF bypass whose bottom plate
* sits on the output
xrsp  vop    sense  vss        sky130_fd_pr__res_high_po   w=0.69 l=126
xrsm  vom    sense  vss        sky130_fd_pr__res_high_po   w=0.69 l=126
xcsp  sense  vop               sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85
xcsm  sense  vom               sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85

* error pair, tail 5 x ib
xm8   tailcm ib     vss    vss sky130_fd_pr__nfet_01v8     w=20   l=0.5  nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
* 0.18 uA/um at slow, so the tail keeps 0.16 V above Vdsat
xm7s  cmfb   sense  tailcm vss sky130_fd_pr__nfet_01v8_lvt w=96   l=0.5  nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xm7r  cmref  vref   tailcm vss sky130_fd_pr__nfet_01v8_lvt w=96   l=0.5  nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
* diodes, mirrored 1:2 into the first-stage loads, L as the loads
xm9s  cmfb   cmfb   vdd    vdd sky130_fd_pr__pfet_01v8     w=11   l=0.25 nf=2  ad=1.595 as=3.19  pd=11.58 ps=23.16
xm9r  cmref  cmref  vdd    vdd sky130_fd_pr__pfet_01v8     w=11   l=0.25 nf=2  ad=1.595 as=3.19  pd=11.58 ps=23.16

* switched vdd/2 reference, 5 uA
xmrt  rtop   pd     vdd    vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xrrt  rtop   vref   vss        sky130_fd_pr__res_high_po   w=0.35 l=180
xrrb  vref   rbot   vss        sky130_fd_pr__res_high_po   w=0.35 l=180
xmrb  rbot   pdb    vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends opamp_cmfb
