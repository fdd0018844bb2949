* ------------------------------------------------------------------------
* replica.spice    discharge switch, enable and vdd/2 divider of the replica
* ------------------------------------------------------------------------

.subckt replica vrep vhalf dis en vdd vss

* discharge switch
* 2.3 ohm at slow, so the bank current leaves about 1 mV on vrep there
xdis    vrep  dis   vss   vss  sky130_fd_pr__nfet_01v8      w=320   l=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1

* enable
xen_p   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xen_n   enb   en    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42

* divider, 4 units of 3.7 kohm in each half
* 7.4 kohm from vhalf with 16 pF settles in 120 ns, so the gate charge
* that the comparator draws at the discharge is gone by the release.
xrtop1   vdd   t1    vss sky130_fd_pr__res_high_po w=5.73 l=65
xrtop2   t1    t2    vss sky130_fd_pr__res_high_po w=5.73 l=65
xrtop3   t2    t3    vss sky130_fd_pr__res_high_po w=5.73 l=65
xrtop4   t3    vhalf vss sky130_fd_pr__res_high_po w=5.73 l=65
xrbot1   vhalf b3    vss sky130_fd_pr__res_high_po w=5.73 l=65
xrbot2   b3    b2    vss sky130_fd_pr__res_high_po w=5.73 l=65
xrbot3   b2    b1    vss sky130_fd_pr__res_high_po w=5.73 l=65
xrbot4   b1    bsw   vss sky130_fd_pr__res_high_po w=5.73 l=65
* One switch at the ground end opens the divider, and vhalf then rests at
* vdd. It has the full gate drive even at 1.45 V, where a switch at vhalf
* is near threshold. Its 4 ohm lifts vhalf by about 0.1 mV.
xsw_bot bsw   en    vss   vss  sky130_fd_pr__nfet_01v8      w=200   l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* decoupling, split between the rails so that vhalf follows vdd/2
xdec_top1 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top2 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top3 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top4 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top5 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top6 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top7 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top8 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot1 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot2 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot3 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot4 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot5 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot6 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot7 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot8 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends replica
