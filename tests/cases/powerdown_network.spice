* stand-in for tia_analog and the kit buffers with a supply current set by the code at the dac inputs
* pos3 high (code 31) draws current_31 microamps from vdd, low (code 0) draws current_0
.subckt tia_analog x vin clamp vg vf vout vo vrep pos3 pos2 pos1 pos0 neg3 neg2 neg1 neg0 negfix high
+ cmp_clk cmp en vdd vss
bsupply vdd vss i = v(pos3) > v(vdd) / 2 ? {current_31}*1e-6 : {current_0}*1e-6
rx x vss 1k
rvg vg vss 1k
rvout vout vss 1k
rvo vo vss 1k
rvrep vrep vss 1k
rcmp cmp vss 1k
.ends tia_analog

.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr out
bout out vgnd v = v(a) > v(vpwr) / 2 ? v(vpwr) : 0
.ends sky130_fd_sc_hd__buf_2

.subckt sky130_fd_sc_hd__buf_1 a vgnd vnb vpb vpwr out
bout out vgnd v = v(a) > v(vpwr) / 2 ? v(vpwr) : 0
.ends sky130_fd_sc_hd__buf_1
