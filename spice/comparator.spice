* ------------------------------------------------------------------------
* comparator.spice    resistor-loaded comparator for the replica
* ------------------------------------------------------------------------

.subckt comparator inp inm out en ib vdd vss

* ------------------------------------------------------------------------
* enable and bias
* ------------------------------------------------------------------------
xen_p   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26   ps=2.26
xen_n   enb   en    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42

* Low Vt, so the switch still passes ib with a 1.45 V gate at slow. A
* regular device there drops 0.8 V and starves the whole comparator.
xsw_ib  nb    en    ib    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
* 10 uA from the bias block, the unit of every tail
xbias_n nb    nb    vss   vss  sky130_fd_pr__nfet_01v8      w=16   l=1    nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xoff_nb nb    enb   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42

* ------------------------------------------------------------------------
* input stage, gain 4
* ------------------------------------------------------------------------
* The constant-gm bias block ties gm to the inverse of its own poly
* resistor, and the loads are the same poly, so the gain gm R stays near
* 4 over the corners, while the supply current runs from 0.22 mA (slow)
* to 0.41 mA (fast).
* 128 uA; wide so that it stays saturated on 0.1 V at 1.45 V and slow
xtail1  t1    nb    vss   vss  sky130_fd_pr__nfet_01v8      w=192  l=1    nf=12 ad=27.84 as=32.48 pd=195.48 ps=228.06
* Regular Vt for matching (0.19 mV per device), near weak inversion so
* that the gate charge moves little as the current steers over.
xin_p   d1p   inp   t1    vss  sky130_fd_pr__nfet_01v8      w=200  l=1.6  nf=20 ad=29    as=31.9  pd=205.8  ps=226.38
xin_m   d1m   inm   t1    vss  sky130_fd_pr__nfet_01v8      w=200  l=1.6  nf=20 ad=29    as=31.9  pd=205.8  ps=226.38
* 3.5 kohm
xr1p    d1p   vdd   vss sky130_fd_pr__res_high_po w=2.85 l=30
xr1m    d1m   vdd   vss sky130_fd_pr__res_high_po w=2.85 l=30

* kickback neutralisation
* The tail rises by n Vt ln2 as vrep reaches vhalf, and the gate charge
* that this releases from xin_m would lift vhalf by several mV. The
* falling opposite drain returns the same charge through these plates.
xcn_p   inm   d1p   sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcn_m   inp   d1m   sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* ------------------------------------------------------------------------
* second stage, gain 4
* ------------------------------------------------------------------------
* 64 uA
xtail2  t2    nb    vss   vss  sky130_fd_pr__nfet_01v8      w=96   l=1    nf=6  ad=13.92 as=18.56 pd=97.74  ps=130.32
* area for 0.16 mV of input offset behind the first gain
xm2a    d2a   d1p   t2    vss  sky130_fd_pr__nfet_01v8      w=32   l=1.5  nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74
xm2b    d2b   d1m   t2    vss  sky130_fd_pr__nfet_01v8      w=32   l=1.5  nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74
* 6.8 kohm
xr2a    d2a   vdd   vss sky130_fd_pr__res_high_po w=1.41 l=29
xr2b    d2b   vdd   vss sky130_fd_pr__res_high_po w=1.41 l=29

* ------------------------------------------------------------------------
* third stage, gain 3
* ------------------------------------------------------------------------
* 42 uA
xtail3  t3    nb    vss   vss  sky130_fd_pr__nfet_01v8      w=64   l=1    nf=4  ad=9.28  as=13.92 pd=65.16  ps=97.74
xm3a    d3a   d2a   t3    vss  sky130_fd_pr__nfet_01v8      w=8    l=1    nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
xm3b    d3b   d2b   t3    vss  sky130_fd_pr__nfet_01v8      w=8    l=1    nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
* 15 kohm, a drop large enough to keep the output stage saturated at 1.45 V
xr3a    d3a   vdd   vss sky130_fd_pr__res_high_po w=1.41 l=64
xr3b    d3b   vdd   vss sky130_fd_pr__res_high_po w=1.41 l=64

* ------------------------------------------------------------------------
* output stage current, Vgs over R
* ------------------------------------------------------------------------
* The output stage slews on its own current. A cell that forces the Vgs
* of xc_m1 across xc_r gives about 5.7 uA at every corner, so the slewing
* time does not follow the bias block's spread.
xc_m1   cd    cg    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=128  l=0.5  nf=8  ad=18.56 as=23.2  pd=130.32 ps=162.9
* 87 kohm
xc_r    cg    vss   vss sky130_fd_pr__res_high_po w=0.35 l=75
xc_m2   cp    cd    cg    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xc_p1   cp    cp    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=2    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xc_p2   cd    cp    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=2    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xc_p3   nc    cp    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=2    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xc_n    nc    nc    vss   vss  sky130_fd_pr__nfet_01v8      w=16   l=1    nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
* start-up, about 0.3 uA from the tail bias, running within 0.5 us at slow
xc_st   cp    nb    vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=2    nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xc_offp cp    en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
xc_offd cd    enb   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
xc_offn nc    enb   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42

* ------------------------------------------------------------------------
* output stage, symmetric to one side
* ------------------------------------------------------------------------
* 23 uA
xtail4  t4    nc    vss   vss  sky130_fd_pr__nfet_01v8      w=64   l=1    nf=4  ad=9.28  as=13.92 pd=65.16  ps=97.74
xm4a    o3a   d3a   t4    vss  sky130_fd_pr__nfet_01v8      w=4    l=1    nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xm4b    o3b   d3b   t4    vss  sky130_fd_pr__nfet_01v8      w=4    l=1    nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
* Low Vt loads, because a regular PMOS diode needs about 1.2 V.
xp3a    o3a   o3a   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xp3b    o3b   o3b   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xp4     o4    o3b   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xp5     o5    o3a   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
* Keep both loads conducting while the stage is steered fully, so that
* neither has to wake from cut-off at the crossing.
xka_a   o3a   nc    vss   vss  sky130_fd_pr__nfet_01v8      w=8    l=1    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xka_b   o3b   nc    vss   vss  sky130_fd_pr__nfet_01v8      w=8    l=1    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xn5     o5    o5    vss   vss  sky130_fd_pr__nfet_01v8      w=4    l=1    nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xn6     o4    o5    vss   vss  sky130_fd_pr__nfet_01v8      w=4    l=1    nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xoff_4  o4    enb   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42

* ------------------------------------------------------------------------
* output buffer
* ------------------------------------------------------------------------
* A small first inverter keeps the load on o4 low.
xi1_p   o6    o4    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26   ps=2.26
xi1_n   o6    o4    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
xout_p  out   o6    vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xout_n  out   o6    vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends comparator
