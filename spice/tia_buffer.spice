.subckt tia_buffer vi vg vf vout en_b vddb vss

* input 1.08 kohm, feedback 1.43 kohm
* a ratio of 1.32 makes up for the loaded inverter gain, for -0.1 to +0.4 dB over the corners
xrin vi vg vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrf vf vout vss sky130_fd_pr__res_high_po_1p41 l=5

* inverter
* gm/id 10 at the trip point, 1.9 mA at tt
xn vout vg vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=4.8 as=4.8 pd=36 ps=36
xp vout vg vddb vddb sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=64 ad=9.6 as=9.6 pd=102.4 ps=102.4

* pull-down for power-down, sized only to hold vout
xoff vout en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* wire loads, until drawn
cvg vg vss 5f
cvout vout vss 10f
.ends tia_buffer
