nought-echo calibration search on the whole circuit

.include ../spice/tia_top.spice
.include ../spice/tia_analog.spice

.param vdd=1.8

* supply, clock and controls
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclock clock_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 60n 0 60.2n {vdd})
renable enable_source en 50
vrequest request_source 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0)
rrequest request_source cal_req 50
* the high range first, for its untrimmed offset, then low through the searches,
* which set the range themselves, and high again after done
vgain gain_source 0 pwl(0 {vdd} 300n {vdd} 300.2n 0 1080n 0 1080.2n {vdd})
rgain gain_source gain 50

* photodiode and load
iapd 0 x 0
capd x 0 470f
cload vout 0 200f

xtop x x x vg vg vout vo vrep clk en cal_req gain trim4 trim3 trim2 trim1 trim0 done vdd 0 tia_top

.option method=gear
.save v(vo) v(vrep) v(done) v(supply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* ngspice's trtol of 1 for the logic's bridges is kept: at 7 the last decision of a
* search flipped in 2 of 50 seeds against the 0.2 ns step
.tran 0.1n 1230n 0 5n

* the request is made while disabled, so both codes stay 16 until the first
* search starts about 20 cycles after enable. done rises after both searches,
* near 900 ns, and each range's offset is taken well after it.
.control
run
let difference = v(vo) - v(vrep)
let code = (16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(supply)
let done_level = v(done) - v(supply) / 2
meas tran raw_offset_high avg difference from=250n to=300n
meas tran raw_offset avg difference from=340n to=420n
meas tran done_time when done_level=0 rise=1 from=100n
meas tran offset avg difference from=1000n to=1060n
meas tran offset_high avg difference from=1160n to=1220n
meas tran trim find code at=1060n
meas tran trim_high find code at=1220n
if done_time > 990e-9
  echo Error: done rose at $&done_time, inside the offset windows
end
let raw_offset_mv = abs(raw_offset) * 1000
let raw_offset_high_mv = abs(raw_offset_high) * 1000
let offset_mv = abs(offset) * 1000
let offset_high_mv = abs(offset_high) * 1000
let done_ns = (done_time - 60.1e-9) * 1e9
print raw_offset_mv raw_offset_high_mv offset_mv offset_high_mv done_ns trim trim_high
.endc
.end
