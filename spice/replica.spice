* ------------------------------------------------------------------------
* replica.spice    replica capacitor, discharge switch and vdd/2 divider
* ------------------------------------------------------------------------

.subckt replica vrep vhalf dis en vdd vss

* replica capacitor
* 73 units of 1.00 pF. With the bank, its dummies, the discharge switch and
* the comparator input the node holds about 76 pF.
* Trim the count here.
xcrep1    vrep  vss  mim_unit
xcrep2    vrep  vss  mim_unit
xcrep3    vrep  vss  mim_unit
xcrep4    vrep  vss  mim_unit
xcrep5    vrep  vss  mim_unit
xcrep6    vrep  vss  mim_unit
xcrep7    vrep  vss  mim_unit
xcrep8    vrep  vss  mim_unit
xcrep9    vrep  vss  mim_unit
xcrep10   vrep  vss  mim_unit
xcrep11   vrep  vss  mim_unit
xcrep12   vrep  vss  mim_unit
xcrep13   vrep  vss  mim_unit
xcrep14   vrep  vss  mim_unit
xcrep15   vrep  vss  mim_unit
xcrep16   vrep  vss  mim_unit
xcrep17   vrep  vss  mim_unit
xcrep18   vrep  vss  mim_unit
xcrep19   vrep  vss  mim_unit
xcrep20   vrep  vss  mim_unit
xcrep21   vrep  vss  mim_unit
xcrep22   vrep  vss  mim_unit
xcrep23   vrep  vss  mim_unit
xcrep24   vrep  vss  mim_unit
xcrep25   vrep  vss  mim_unit
xcrep26   vrep  vss  mim_unit
xcrep27   vrep  vss  mim_unit
xcrep28   vrep  vss  mim_unit
xcrep29   vrep  vss  mim_unit
xcrep30   vrep  vss  mim_unit
xcrep31   vrep  vss  mim_unit
xcrep32   vrep  vss  mim_unit
xcrep33   vrep  vss  mim_unit
xcrep34   vrep  vss  mim_unit
xcrep35   vrep  vss  mim_unit
xcrep36   vrep  vss  mim_unit
xcrep37   vrep  vss  mim_unit
xcrep38   vrep  vss  mim_unit
xcrep39   vrep  vss  mim_unit
xcrep40   vrep  vss  mim_unit
xcrep41   vrep  vss  mim_unit
xcrep42   vrep  vss  mim_unit
xcrep43   vrep  vss  mim_unit
xcrep44   vrep  vss  mim_unit
xcrep45   vrep  vss  mim_unit
xcrep46   vrep  vss  mim_unit
xcrep47   vrep  vss  mim_unit
xcrep48   vrep  vss  mim_unit
xcrep49   vrep  vss  mim_unit
xcrep50   vrep  vss  mim_unit
xcrep51   vrep  vss  mim_unit
xcrep52   vrep  vss  mim_unit
xcrep53   vrep  vss  mim_unit
xcrep54   vrep  vss  mim_unit
xcrep55   vrep  vss  mim_unit
xcrep56   vrep  vss  mim_unit
xcrep57   vrep  vss  mim_unit
xcrep58   vrep  vss  mim_unit
xcrep59   vrep  vss  mim_unit
xcrep60   vrep  vss  mim_unit
xcrep61   vrep  vss  mim_unit
xcrep62   vrep  vss  mim_unit
xcrep63   vrep  vss  mim_unit
xcrep64   vrep  vss  mim_unit
xcrep65   vrep  vss  mim_unit
xcrep66   vrep  vss  mim_unit
xcrep67   vrep  vss  mim_unit
xcrep68   vrep  vss  mim_unit
xcrep69   vrep  vss  mim_unit
xcrep70   vrep  vss  mim_unit
xcrep71   vrep  vss  mim_unit
xcrep72   vrep  vss  mim_unit
xcrep73   vrep  vss  mim_unit

* discharge switch
* 4.5 ohm at slow, so the bank current leaves about 1 mV on vrep there
xdis    vrep  dis   vss   vss  sky130_fd_pr__nfet_01v8      w=160   l=0.15 nf=32 ad=23.2 as=24.65 pd=169.2 ps=179.8

* enable
xen_p   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xen_n   enb   en    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42

* divider, 4 units of 11.25 kohm in each half
* The switches sit on both sides of vhalf, so both carry the same current at
* about the same Vgs and the ratio stays at one half.
xrtop1   vdd   t1    vss sky130_fd_pr__res_high_po w=5.73 l=197
xrtop2   t1    t2    vss sky130_fd_pr__res_high_po w=5.73 l=197
xrtop3   t2    t3    vss sky130_fd_pr__res_high_po w=5.73 l=197
xrtop4   t3    tsw   vss sky130_fd_pr__res_high_po w=5.73 l=197
* 400 ohm at slow
xsw_top tsw   en    vhalf vss  sky130_fd_pr__nfet_01v8_lvt  w=40    l=0.35 nf=8  ad=5.8 as=7.25 pd=42.3 ps=52.9
xsw_bot bsw   en    vhalf vss  sky130_fd_pr__nfet_01v8_lvt  w=40    l=0.35 nf=8  ad=5.8 as=7.25 pd=42.3 ps=52.9
xrbot1   bsw   b3    vss sky130_fd_pr__res_high_po w=5.73 l=197
xrbot2   b3    b2    vss sky130_fd_pr__res_high_po w=5.73 l=197
xrbot3   b2    b1    vss sky130_fd_pr__res_high_po w=5.73 l=197
xrbot4   b1    vss   vss sky130_fd_pr__res_high_po w=5.73 l=197
xoff_h  vhalf enb   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42

* decoupling, split between the rails so that vhalf follows vdd/2
xdec_top1 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top2 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top3 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot1 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot2 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot3 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends replica
