.subckt tia_core_unit in out vdda vss
* low-threshold devices, because at ss, 1.62 V and -40 C standard ones sit near threshold at mid-supply
* gm/id 10 and 0.37 mA at tt, 0.12 mA at ss_cold, 0.68 mA at ff_hot
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
* small, so that gm2 times rf3 keeps the loop gain near 23 dB at tt
xn2 v2 v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 v2 v1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=12 ad=1.8 as=1.8 pd=19.2 ps=19.2

* third stage
* 2 mA at tt keeps gm3 well above 1/rf3 at ss and -40 C
xn3 vo v2 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=4.8 as=4.8 pd=36 ps=36
xp3 vo v2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=64 ad=9.6 as=9.6 pd=102.4 ps=102.4

* feedback
* rf1 2.93 kohm, rf3 620 ohm
xrf1 vo fb vss sky130_fd_pr__res_high_po_1p41 l=11.5
xrf3 v2 vo vss sky130_fd_pr__res_high_po_1p41 l=1.5
* 34 fF across rf1 holds the margin where the loop gain is lowest. More would keep the loop
* above unity into the inverter poles at ff_cold_rhigh.
xcf vo fb sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* active inverter
* 3.45 kohm with the driver gate and 20 fF gives the active path its own pole near 220 MHz
xra v2 ga vss sky130_fd_pr__res_high_po_0p35 l=2.5
xca ga vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* driver five times the diode-connected load, a gain of -2.7 to -4.1 at rest, because at ss_cold
* v2 rises only 0.15 V in limiting and va must still fall far enough for the clamp to sink 1.5 mA
* standard pfets, weakest at ss and -40 C, so that va rests 0.40 V below vin at ss_cold and
* 0.09 V at ff_hot, where a lower va would keep the clamp on after a pulse
xna va ga vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpa va ga vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=80 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnl va va vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl va va vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clamp
xclamp clamp clamp va vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends tia_core
