* ------------------------------------------------------------------------
* replica.spice    replica capacitor, discharge switch and vdd/2 divider
* ------------------------------------------------------------------------

.subckt replica vrep vhalf dis en vdd vss

* replica capacitor
* 148 units of 1.00 pF. With the bank, its dummies, the discharge switch and
* the comparator input the node holds about 152 pF.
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
xcrep74   vrep  vss  mim_unit
xcrep75   vrep  vss  mim_unit
xcrep76   vrep  vss  mim_unit
xcrep77   vrep  vss  mim_unit
xcrep78   vrep  vss  mim_unit
xcrep79   vrep  vss  mim_unit
xcrep80   vrep  vss  mim_unit
xcrep81   vrep  vss  mim_unit
xcrep82   vrep  vss  mim_unit
xcrep83   vrep  vss  mim_unit
xcrep84   vrep  vss  mim_unit
xcrep85   vrep  vss  mim_unit
xcrep86   vrep  vss  mim_unit
xcrep87   vrep  vss  mim_unit
xcrep88   vrep  vss  mim_unit
xcrep89   vrep  vss  mim_unit
xcrep90   vrep  vss  mim_unit
xcrep91   vrep  vss  mim_unit
xcrep92   vrep  vss  mim_unit
xcrep93   vrep  vss  mim_unit
xcrep94   vrep  vss  mim_unit
xcrep95   vrep  vss  mim_unit
xcrep96   vrep  vss  mim_unit
xcrep97   vrep  vss  mim_unit
xcrep98   vrep  vss  mim_unit
xcrep99   vrep  vss  mim_unit
xcrep100  vrep  vss  mim_unit
xcrep101  vrep  vss  mim_unit
xcrep102  vrep  vss  mim_unit
xcrep103  vrep  vss  mim_unit
xcrep104  vrep  vss  mim_unit
xcrep105  vrep  vss  mim_unit
xcrep106  vrep  vss  mim_unit
xcrep107  vrep  vss  mim_unit
xcrep108  vrep  vss  mim_unit
xcrep109  vrep  vss  mim_unit
xcrep110  vrep  vss  mim_unit
xcrep111  vrep  vss  mim_unit
xcrep112  vrep  vss  mim_unit
xcrep113  vrep  vss  mim_unit
xcrep114  vrep  vss  mim_unit
xcrep115  vrep  vss  mim_unit
xcrep116  vrep  vss  mim_unit
xcrep117  vrep  vss  mim_unit
xcrep118  vrep  vss  mim_unit
xcrep119  vrep  vss  mim_unit
xcrep120  vrep  vss  mim_unit
xcrep121  vrep  vss  mim_unit
xcrep122  vrep  vss  mim_unit
xcrep123  vrep  vss  mim_unit
xcrep124  vrep  vss  mim_unit
xcrep125  vrep  vss  mim_unit
xcrep126  vrep  vss  mim_unit
xcrep127  vrep  vss  mim_unit
xcrep128  vrep  vss  mim_unit
xcrep129  vrep  vss  mim_unit
xcrep130  vrep  vss  mim_unit
xcrep131  vrep  vss  mim_unit
xcrep132  vrep  vss  mim_unit
xcrep133  vrep  vss  mim_unit
xcrep134  vrep  vss  mim_unit
xcrep135  vrep  vss  mim_unit
xcrep136  vrep  vss  mim_unit
xcrep137  vrep  vss  mim_unit
xcrep138  vrep  vss  mim_unit
xcrep139  vrep  vss  mim_unit
xcrep140  vrep  vss  mim_unit
xcrep141  vrep  vss  mim_unit
xcrep142  vrep  vss  mim_unit
xcrep143  vrep  vss  mim_unit
xcrep144  vrep  vss  mim_unit
xcrep145  vrep  vss  mim_unit
xcrep146  vrep  vss  mim_unit
xcrep147  vrep  vss  mim_unit
xcrep148  vrep  vss  mim_unit

* discharge switch
* 2.3 ohm at slow, so the bank current leaves about 1 mV on vrep there
xdis    vrep  dis   vss   vss  sky130_fd_pr__nfet_01v8      w=320   l=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1

* enable
xen_p   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xen_n   enb   en    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42

* divider, 2 units of 3.7 kohm in each half
* The replica is discharged for one reference period only, and its drop
* to 0 V turns the comparator's vhalf-side device fully on, whose gate then
* draws about 170 fC. 3.7 kohm from vhalf with 6 pF returns vhalf with a
* time constant of 22 ns, so the dip has gone by the release.
xrtop1   vdd   t1    vss sky130_fd_pr__res_high_po w=5.73 l=65
xrtop2   t1    vhalf vss sky130_fd_pr__res_high_po w=5.73 l=65
xrbot1   vhalf b1    vss sky130_fd_pr__res_high_po w=5.73 l=65
xrbot2   b1    bsw   vss sky130_fd_pr__res_high_po w=5.73 l=65
* One switch at the ground end opens the divider, and vhalf then rests at
* vdd. It has the full gate drive even at 1.45 V, where a switch at vhalf
* is near threshold. Its 4 ohm lifts vhalf by about 0.5 mV.
xsw_bot bsw   en    vss   vss  sky130_fd_pr__nfet_01v8      w=200   l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* decoupling, split between the rails so that vhalf follows vdd/2
xdec_top1 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top2 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_top3 vhalf vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot1 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot2 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdec_bot3 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends replica
