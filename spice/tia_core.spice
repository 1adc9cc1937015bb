.subckt tia_core_unit in out vdda vss
* low-threshold devices, because at ss, 1.62 V and -40 C standard ones sit near threshold at mid-supply
* gm/id 10 and 0.37 mA at tt, 0.12 mA at ss_cold, 0.68 mA at ff_hot
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=12 ad=1.8 as=1.8 pd=19.2 ps=19.2
.ends tia_core_unit

.subckt tia_core vin fb clamp vo vrep high vdda vss

* first stage
x1a vin v1 vdda vss tia_core_unit
x1b vin v1 vdda vss tia_core_unit
x1c vin v1 vdda vss tia_core_unit
x1d vin v1 vdda vss tia_core_unit

* replica
xreplica vrep vrep vdda vss tia_core_unit

* second stage
* small, so that gm2 times rf3 keeps the loop gain near 28 dB at ff_cold_rhigh, where it is highest
xn2 v2 v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 v2 v1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=12 ad=1.8 as=1.8 pd=19.2 ps=19.2

* third stage
* 2 mA at tt keeps gm3 well above 1/rf3 at ss and -40 C
* nine fingers keep its met1 strips under 2.8 mA/um at ff_hot with 100 uA in
xn3 vo v2 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=9 ad=4.8 as=4.8 pd=36 ps=36
xp3 vo v2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=64 ad=9.6 as=9.6 pd=102.4 ps=102.4

* feedback
* rf1a 2.93 kohm, rf1b 3.85 kohm, rf3 790 ohm at tt
* rf3 and rf1b are as long as the phase margin at ff_cold_rhigh and the high range's bandwidth
* at ff_hot allow, for the high range's transimpedance at ff, 1.62 V and 85 C
* rf1b sits at vo, so the range switch loads vo and mid, never the summing node
xrf1a mid fb vss sky130_fd_pr__res_high_po_1p41 l=11.5
xrf1b vo mid vss sky130_fd_pr__res_high_po_1p41 l=15.5
xrf3 v2 vo vss sky130_fd_pr__res_high_po_1p41 l=2.2
* 34 fF across rf1a holds the margin where the loop gain is lowest; in the low range the closed
* switch puts it across all of rf1. More would keep the loop above unity into the inverter poles
* at ff_cold_rhigh. Across rf1a alone, so that in the high range it does not bypass rf1b and x
* recovers 0.03 ns sooner after limiting
xcf fb mid sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* range switch
* closed in the low range, 65 to 83 ohm with mid at 0.78 V and up to 129 ohm at 0.85 V at ss,
* -40 C and 1.60 to 1.62 V, 3 to 5% of the low range's rf1
* open, its junctions and drain and source metal put about 157 fF on mid, 61 fF of it across
* rf1b, for a zero near 490 to 690 MHz that the high range's bandwidth rests on
xrange_n vo high_b mid vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.15 nf=22 ad=15.95 as=15.95 pd=120 ps=120
xrange_p vo high_buf mid vdda sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 nf=44 ad=31.9 as=31.9 pd=240 ps=240

* switch drive, from the range select on vdda
* long channels slow the switch's gate edges to a few ns, which cuts the output's excursion on a
* range change to about a third (scratch runs at tt and ff_cold_rhigh) and costs nothing else
xdrive_n1 high_b high vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_p1 high_b high vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n2 high_buf high_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_p2 high_buf high_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* active inverter
* two resistors in parallel (1.23 kohm) and 0.72 pF at ga keep the active path's own pole near
* 130 MHz with a stiffer ga, so the neutralising capacitor couples little of x's fall into it
xra v2 ga vss sky130_fd_pr__res_high_po_0p35 l=1.5
xra2 v2 ga vss sky130_fd_pr__res_high_po_0p35 l=1.5
xca ga vss sky130_fd_pr__cap_mim_m3_1 w=60 l=6
* driver and diode-connected load, a gain of -1.1 to -1.2 at rest
* hvt pfets at l=0.35 and lvt nfets at l=0.25 rest va 0.52 V below vin at ss_cold but 0.30 V
* at ff_hot, so the clamp takes over at ss_cold, where v2 rises only 0.15 V in limiting
* about 1 mA at ss_cold, so the driver sinks the clamp current with va near 0.2 V
* the driver nfet is 72 rather than 64, so that the high range's 1.5 mA pulse recovers
* 0.2 ns sooner at ss with the neutralising capacitor in place
xna va ga vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.25 nf=18 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpa va ga vdda vdda sky130_fd_pr__pfet_01v8_hvt w=192 l=0.35 nf=48 ad=27.84 as=27.84 pd=192.58 ps=192.58
xnl va va vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.25 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpl va va vdda vdda sky130_fd_pr__pfet_01v8_hvt w=192 l=0.35 nf=48 ad=27.84 as=27.84 pd=192.58 ps=192.58

* neutralisation
* ga swings opposite to va, so 150 fF from ga returns the charge that the clamp's x-to-va
* capacitance (about 150 fF, overlap and wiring) pushes into x as va climbs back after limiting
* top plate on the clamp node, so that the bottom plate's substrate capacitance lands on ga
xcn clamp ga sky130_fd_pr__cap_mim_m3_1 w=12 l=6

* clamp
* wide, so that 1.2 mA at ss_cold needs vin only about 0.8 V above va
* 480 rather than 320 for the high range, whose 1.5 mA pulse recovers 0.04 ns sooner
* (6.44 ns at ss_cold_rlow); 640 adds so much capacitance at x that the high range's
* bandwidth falls to 136 to 160 MHz
xclamp clamp clamp va vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=69.6 pd=480.58 ps=480.58

.ends tia_core
