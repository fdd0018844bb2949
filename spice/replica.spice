* ------------------------------------------------------------------------
* replica.spice    replica capacitor, discharge switch and vdd/2 divider
* ------------------------------------------------------------------------

.subckt replica vrep vhalf dis en vdd vss

* replica capacitor
* 73 units of 1.00 pF. With the bank, its dummies, the discharge switch and
* the comparator input the node holds about 76 pF.
* Trim the count here.
xcrep1    vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep2    vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep3    vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep4    vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep5    vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep6    vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep7    vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep8    vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep9    vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep10   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep11   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep12   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep13   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep14   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep15   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep16   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep17   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep18   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep19   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep20   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep21   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep22   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep23   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep24   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep25   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep26   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep27   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep28   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep29   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep30   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep31   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep32   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep33   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep34   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep35   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep36   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep37   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep38   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep39   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep40   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep41   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep42   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep43   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep44   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep45   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep46   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep47   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep48   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep49   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep50   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep51   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep52   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep53   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep54   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep55   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep56   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep57   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep58   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep59   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep60   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep61   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep62   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep63   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep64   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep65   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep66   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep67   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep68   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep69   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep70   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep71   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep72   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrep73   vrep  vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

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
