* inverter pair giving both gate levels of one switch pair from vddr
.subckt tia_dac_drive in in_b in_buf vddr vss
xn1 in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 in_b in vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 in_buf in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 in_buf in_b vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tia_dac_drive

.subckt tia_dac pos3 pos2 pos1 pos0 neg3 neg2 neg1 neg0 negfix iout vbn vbp vddr vss

* control drivers
xpos3 pos3 pos3_b pos3_buf vddr vss tia_dac_drive
xpos2 pos2 pos2_b pos2_buf vddr vss tia_dac_drive
xpos1 pos1 pos1_b pos1_buf vddr vss tia_dac_drive
xpos0 pos0 pos0_b pos0_buf vddr vss tia_dac_drive
xneg3 neg3 neg3_b neg3_buf vddr vss tia_dac_drive
xneg2 neg2 neg2_b neg2_buf vddr vss tia_dac_drive
xneg1 neg1 neg1_b neg1_buf vddr vss tia_dac_drive
xneg0 neg0 neg0_b neg0_buf vddr vss tia_dac_drive
xnegfix negfix negfix_b negfix_buf vddr vss tia_dac_drive

* source switches
* a unit drain sits near 0.8 V whichever way its switch pair steers, so the bias line sees no kick
xsource3_on iout pos3_b source3 vddr sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource3_off vss pos3_buf source3 vddr sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource2_on iout pos2_b source2 vddr sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource2_off vss pos2_buf source2 vddr sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource1_on iout pos1_b source1 vddr sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource1_off vss pos1_buf source1 vddr sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource0_on iout pos0_b source0 vddr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource0_off vss pos0_buf source0 vddr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink switches
xsink3_on iout neg3_buf sink3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink3_off vddr neg3_b sink3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_on iout neg2_buf sink2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2_off vddr neg2_b sink2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1_on iout neg1_buf sink1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_off vddr neg1_b sink1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink0_on iout neg0_buf sink0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink0_off vddr neg0_b sink0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkfix_on iout negfix_buf sinkfix vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkfix_off vddr negfix_b sinkfix vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source units, 2.3 uA each at 27 C, lvt to match the source diode
* repeated rather than widened, because the kit's width bins shift the current of wider devices
xsource3_0 source3 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3_1 source3 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3_2 source3 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3_3 source3 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3_4 source3 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3_5 source3 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3_6 source3 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3_7 source3 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource2_0 source2 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource2_1 source2 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource2_2 source2 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource2_3 source2 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource1_0 source1 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource1_1 source1 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource0_0 source0 vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink units, 2.3 uA each at 27 C, l=8 for gm/id 5 and low noise
xsink3_0 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_1 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_2 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_3 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_4 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_5 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_6 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_7 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_0 sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_1 sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_2 sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_3 sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1_0 sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1_1 sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink0_0 sink0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkfix sinkfix vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, until drawn
ciout iout vss 15f
cvbn vbn vss 10f
cvbp vbp vss 10f
.ends tia_dac
