.subckt tia_power en en_b vdd vdda vddb vddr vddc cmp_raw cmp vss

* enable buffer
* always-on devices that face the supply in power-down are at l=0.25, since l=0.15
* leaks about 40 nA/um at ff and 85 C
* small input, a few fF on en
xenable_n_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenable_n_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fan-out of four into the two drivers below
xenable_p_p en_p en_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xenable_p_n en_p en_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* en_b to the blocks
* drives only pull-down and start-up gates
xen_b_p en_b en_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xen_b_n en_b en_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* header gate driver
* turns about 5 pF of header gate on in under 2 ns at tt
xgate_p gate en_p vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xgate_n gate en_p vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* headers
* core, 4.9 mA and 20 mV drop at tt, 13.8 mA and 40 mV at ff_hot
xheader_a vdda gate vdd vdd sky130_fd_pr__pfet_01v8 w=1440 l=0.25 nf=36 ad=208.8 as=220.4 pd=1450.44 ps=1531.02
* buffer, 2 mA at tt
xheader_b vddb gate vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=10 ad=58 as=69.6 pd=402.9 ps=483.48
* bias and dac, 170 uA at tt and 230 uA at ff_hot with code 31, 22 and 26 mV drop
xheader_r vddr gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* comparator, sized for its evaluation peak
xheader_c vddc gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* bias rail discharge
* vddr is pulled to vss in power-down so that the filtered bias lines start
* from the same discharged state after any length of power-down.
xdischarge_r vddr en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator output isolation
* the gate opens only while enabled and the pull-down holds cmp low, so a
* decaying cmp_raw never reaches the always-on logic.
* minimum sizes, the load is one logic input
xisolate_n cmp en_p cmp_raw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate_p cmp en_b cmp_raw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold cmp en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, until drawn
cgate gate vss 40f
cen_b en_b vss 20f
cen_p en_p vss 5f
ccmp cmp vss 3f
.ends tia_power
