.subckt tia_core_unit in out vdda vss
* gm/id 9 at the trip point, 0.38 mA at tt
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1 um fingers, because narrow pfets carry three times the current of wide ones at ss and -40 C
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=12 ad=1.8 as=1.8 pd=19.2 ps=19.2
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
xn2 v2 v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pfet four times the nfet, so that v2 climbs further into rf3 once vo saturates
xp2 v2 v1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=12 ad=1.8 as=1.8 pd=19.2 ps=19.2

* third stage
* 2 mA at tt keeps gm3 well above 1/rf3 at ss and -40 C, where the stage would otherwise pass v2 through rf3
xn3 vo v2 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=4.8 as=4.8 pd=36 ps=36
xp3 vo v2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=64 ad=9.6 as=9.6 pd=102.4 ps=102.4

* feedback
* rf1 2.6 kohm, rf3 620 ohm
xrf1 vo fb vss sky130_fd_pr__res_high_po_1p41 l=11.5
xrf3 v2 vo vss sky130_fd_pr__res_high_po_1p41 l=1.5
* 53 fF across rf1 puts a zero near 1.2 GHz, which holds the phase margin at every corner
xcf vo fb sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* active inverter
* 5.9 kohm and 170 fF give the active path its own pole near 110 MHz, with the driver gate
xra v2 ga vss sky130_fd_pr__res_high_po_0p35 l=3
xca ga vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* driver and diode-connected load of one size, for a gain of -1 that tracks the corner
* pfets only 1.125 times the nfets, so that va rests 30 to 110 mV below vin and the clamp
* takes over sooner once vo saturates
xna va ga vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpa va ga vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=96 ad=13.92 as=13.92 pd=96.58 ps=96.58
xnl va va vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl va va vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clamp
* sinks 1.1 mA of a 1.5 mA input at tt with vin 0.3 V above rest
xclamp clamp clamp va vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=17.4 pd=120.58 ps=120.58

* wire loads, until drawn
cv1 v1 vss 8f
cv2 v2 vss 8f
cvo vo vss 10f
cva va vss 5f
cvrep vrep vss 5f
.ends tia_core
