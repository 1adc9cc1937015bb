.subckt tia_core_unit in out vdda vss
* gm/id 9 at the trip point, 0.38 mA at tt
xn out in vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.8 as=1.8 pd=14 ps=14
* 1 um fingers, because narrow pfets carry three times the current of wide ones at ss and -40 C
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.6 as=3.6 pd=38.4 ps=38.4
.ends tia_core_unit

.subckt tia_core vin fb clamp vo vrep vdda vss

* first stage
x1a vin v1 vdda vss tia_core_unit
x1b vin v1 vdda vss tia_core_unit
x1c vin v1 vdda vss tia_core_unit
x1d vin v1 vdda vss tia_core_unit

* replica
xreplica vrep vrep vdda vss tia_core_unit

* second stage
* small, so that gm2 times rf3 keeps the loop gain near 28 dB at tt
xn2 v2 v1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.9 as=0.9 pd=8 ps=8
* pfet four times the nfet, so that v2 climbs further into rf3 once vo saturates
xp2 v2 v1 vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.6 as=3.6 pd=38.4 ps=38.4

* third stage
* 2 mA at tt keeps gm3 well above 1/rf3 at ss and -40 C, where the stage would otherwise pass v2 through rf3
xn3 vo v2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=13 ad=9.6 as=9.6 pd=66 ps=66
xp3 vo v2 vdda vdda sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=128 ad=19.2 as=19.2 pd=204.8 ps=204.8

* feedback
* rf1 2.6 kohm, rf3 620 ohm
xrf1 vo fb vss sky130_fd_pr__res_high_po_1p41 l=10
xrf3 v2 vo vss sky130_fd_pr__res_high_po_1p41 l=1.5
* 53 fF across rf1 puts a zero near 1.2 GHz, which holds the phase margin at every corner
xcf vo fb sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* active inverter
* 5.9 kohm and 170 fF give the active path its own pole near 110 MHz, with the driver gate
xra v2 ga vss sky130_fd_pr__res_high_po_0p35 l=5
xca ga vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* driver and diode-connected load of one size, for a gain of -1 that tracks the corner
* pfets only 1.125 times the nfets, so that va rests 30 to 110 mV below vin and the clamp
* takes over sooner once vo saturates
xna va ga vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=3 ad=2.4 as=2.4 pd=18 ps=18
xpa va ga vdda vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=18 ad=2.7 as=2.7 pd=28.8 ps=28.8
xnl va va vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=3 ad=2.4 as=2.4 pd=18 ps=18
xpl va va vdda vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=18 ad=2.7 as=2.7 pd=28.8 ps=28.8

* clamp
* sinks 1.1 mA of a 1.5 mA input at tt with vin 0.3 V above rest
xclamp clamp clamp va vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9 as=9 pd=62 ps=62

.ends tia_core
