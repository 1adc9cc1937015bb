nought-echo power-down supply current with codes 0 and 31 held
.include ../spice/tia_analog.spice

* supply, en low throughout
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
venable en 0 0

* logic outputs as the logic holds them in power-down: code 0, then code 31 from 400 ns,
* done high, low range, comparator clock low. The logic itself is not simulated here,
* since d_cosim models no supply current
vzero zero 0 0
vone one 0 {vdd}
vpos pos_l 0 pwl(0 0 400n 0 400.2n {vdd})
vneg neg_l 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)

* kit buffers of the top level between the logic and the analog blocks
xpos3 pos_l 0 0 vdd vdd pos3 sky130_fd_sc_hd__buf_2
xpos2 pos_l 0 0 vdd vdd pos2 sky130_fd_sc_hd__buf_2
xpos1 pos_l 0 0 vdd vdd pos1 sky130_fd_sc_hd__buf_2
xpos0 pos_l 0 0 vdd vdd pos0 sky130_fd_sc_hd__buf_2
xneg3 neg_l 0 0 vdd vdd neg3 sky130_fd_sc_hd__buf_2
xneg2 neg_l 0 0 vdd vdd neg2 sky130_fd_sc_hd__buf_2
xneg1 neg_l 0 0 vdd vdd neg1 sky130_fd_sc_hd__buf_2
xneg0 neg_l 0 0 vdd vdd neg0 sky130_fd_sc_hd__buf_2
xnegfix neg_l 0 0 vdd vdd negfix sky130_fd_sc_hd__buf_2
xcmp_clk zero 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_1
xtrim4 pos_l 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 pos_l 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 pos_l 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 pos_l 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 pos_l 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xdone one 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xhigh zero 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

* wire loads of the top level
cpos3 pos3 0 5f
cpos2 pos2 0 5f
cpos1 pos1 0 5f
cpos0 pos0 0 5f
cneg3 neg3 0 5f
cneg2 neg2 0 5f
cneg1 neg1 0 5f
cneg0 neg0 0 5f
cnegfix negfix 0 5f
chigh high 0 10f
ccmp_clk cmp_clk 0 10f
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f
cdone done 0 5f
ccmp cmp 0 3f

* photodiode, dark, and load
iapd 0 x 0
capd x 0 470f
cload vout 0 200f

xanalog x x x vg vg vout vo vrep pos3 pos2 pos1 pos0 neg3 neg2 neg1 neg0 negfix high
+ cmp_clk cmp en vdd 0 tia_analog

.option method=gear
.save v(supply) i(vsupply) v(pos3) v(neg3)
.tran 1n 800n 0 5n

.control
run

* each code is held 400 ns, and its current is averaged over the last 100 ns
meas tran current_0 avg i(vsupply) from=300n to=400n
meas tran current_31 avg i(vsupply) from=700n to=800n
meas tran earlier_0 avg i(vsupply) from=200n to=300n
meas tran earlier_31 avg i(vsupply) from=600n to=700n
meas tran pos3_0 find v(pos3) at=350n
meas tran neg3_0 find v(neg3) at=350n
meas tran pos3_31 find v(pos3) at=750n
meas tran neg3_31 find v(neg3) at=750n
let half = v(supply)[0] / 2
let held = (pos3_0 lt half) + (neg3_0 gt half) + (pos3_31 gt half) + (neg3_31 lt half)
if held < 4
  echo Error: the dac inputs do not hold codes 0 and 31
end

let pd_current_0_ua = -current_0 * 1e6
let pd_current_31_ua = -current_31 * 1e6
let drift_0 = abs(current_0 - earlier_0) * 1e6
let drift_31 = abs(current_31 - earlier_31) * 1e6
let pd_drift_ua = (drift_0 + drift_31 + abs(drift_0 - drift_31)) / 2
let pd_current_ua = (pd_current_0_ua + pd_current_31_ua + abs(pd_current_0_ua - pd_current_31_ua)) / 2
print pd_current_0_ua pd_current_31_ua pd_drift_ua pd_current_ua
.endc
.end
