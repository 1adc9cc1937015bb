* tia_core with a MIM capacitor from the active inverter's input to the clamp, away from RF1,
* and the active path's resistor a little longer, for the model bench's tests
.subckt tia_core_unit in out vdda vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=12 ad=1.8 as=1.8 pd=19.2 ps=19.2
.ends tia_core_unit

.subckt tia_core vin fb clamp vo vrep high vdda vss
x1a vin v1 vdda vss tia_core_unit
x1b vin v1 vdda vss tia_core_unit
xreplica vrep vrep vdda vss tia_core_unit
xn2 v2 v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 v2 v1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=12 ad=1.8 as=1.8 pd=19.2 ps=19.2
xn3 vo v2 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=4.8 as=4.8 pd=36 ps=36
xp3 vo v2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=64 ad=9.6 as=9.6 pd=102.4 ps=102.4
xrf1a mid fb vss sky130_fd_pr__res_high_po_1p41 l=11.5
xrf1b vo mid vss sky130_fd_pr__res_high_po_1p41 l=12
xrf3 v2 vo vss sky130_fd_pr__res_high_po_1p41 l=1.5
xcf fb mid sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrange_n vo high_b mid vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.15 nf=22 ad=15.95 as=15.95 pd=120 ps=120
xrange_p vo high_buf mid vdda sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 nf=44 ad=31.9 as=31.9 pd=240 ps=240
xdrive_n1 high_b high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_p1 high_b high vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n2 high_buf high_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_p2 high_buf high_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra v2 ga vss sky130_fd_pr__res_high_po_0p35 l=1.7
xca ga vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn ga clamp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xna va ga vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.25 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpa va ga vdda vdda sky130_fd_pr__pfet_01v8_hvt w=192 l=0.35 nf=48 ad=27.84 as=27.84 pd=192.58 ps=192.58
xnl va va vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.25 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpl va va vdda vdda sky130_fd_pr__pfet_01v8_hvt w=192 l=0.35 nf=48 ad=27.84 as=27.84 pd=192.58 ps=192.58
xclamp clamp clamp va vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=69.6 pd=480.58 ps=480.58
.ends tia_core
