nought-echo enable from power-down with the code held, on the whole circuit

.include ../spice/tia_top.spice
.include ../spice/tia_analog.spice

.param vdd=1.8
.param gain=0

* supply, clock and controls
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclock clock_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 60n 0 60.2n {vdd} 1200n {vdd} 1200.2n 0 2200n 0 2200.2n {vdd}
+ 3800n {vdd} 3800.2n 0 4800n 0 4800.2n {vdd})
renable enable_source en 50
vrequest request_source 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 2805n 0 2805.2n {vdd} 2815n {vdd} 2815.2n 0)
rrequest request_source cal_req 50
vgain gain_source 0 {vdd*gain}
rgain gain_source gain 50

* photodiode and load
* a steady 80 uA, well beyond the trim span, drives every decision of a search
* one way, so the searches leave code 0 and then code 31 held through power-down. The second
* request's searches end near 3670 ns, before en falls at 3800 ns.
* the input is dark until en is high: lit while powered down, it forward-biases the DAC
* switches' drains into their n-well and moves the bias lines' power-down reference at t = 0
iapd 0 x pwl(0 0 100n 0 101n 80u 1200n 80u 1201n 0 2800n 0 2801n -80u 3800n -80u 3801n 0)
capd x 0 470f
cload vout 0 200f

xtop x x x vg vg vout vo vrep clk en cal_req gain trim4 trim3 trim2 trim1 trim0 done vdd 0 tia_top

.option method=gear
.save v(vout) v(supply) i(vsupply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xtop.xanalog.vbn) v(xtop.xanalog.vbp)
.tran 0.1n 5400n 0 5n

.control
* ngspice cuts trtol from 7 to 1 where a deck has XSPICE devices, the logic's bridges here,
* which holds the analog to needlessly short steps; 7 is set back
set xtrtol=7
run
let code = (16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(supply)
meas tran code_low find code at=2740n
meas tran code_high find code at=5300n
if abs(code_low) > 0.5
  echo Error: the first search left code $&code_low instead of 0
end
if abs(code_high - 31) > 0.5
  echo Error: the second search left code $&code_high instead of 31
end

* bias lines at each enable against the operating point with en low
meas tran vbn_rest find v(xtop.xanalog.vbn) at=0
meas tran vbp_rest find v(xtop.xanalog.vbp) at=0
meas tran vbn_low find v(xtop.xanalog.vbn) at=2200n
meas tran vbp_low find v(xtop.xanalog.vbp) at=2200n
meas tran vbn_high find v(xtop.xanalog.vbn) at=4800n
meas tran vbp_high find v(xtop.xanalog.vbp) at=4800n
let vbn_away = abs(vbn_low - vbn_rest) + abs(vbn_high - vbn_rest) + abs(abs(vbn_low - vbn_rest) - abs(vbn_high - vbn_rest))
let vbp_away = abs(vbp_low - vbp_rest) + abs(vbp_high - vbp_rest) + abs(abs(vbp_low - vbp_rest) - abs(vbp_high - vbp_rest))
let start_vbn_mv = vbn_away * 500
let start_vbp_mv = vbp_away * 500

* settling from each enable
meas tran final_low avg v(vout) from=2750n to=2800n
meas tran final_high avg v(vout) from=5350n to=5400n
meas tran earlier_low avg v(vout) from=2650n to=2700n
meas tran earlier_high avg v(vout) from=5250n to=5300n
let drift_low = abs(final_low - earlier_low)
let drift_high = abs(final_high - earlier_high)
let final_drift_mv = (drift_low + drift_high + abs(drift_low - drift_high)) * 500
let error_low = abs(v(vout) - final_low)
let error_high = abs(v(vout) - final_high)
meas tran settled_low when error_low=0.01 cross=last from=2200n to=2800n
meas tran settled_high when error_high=0.01 cross=last from=4800n to=5400n
let settle_low_ns = (settled_low - 2200.1e-9) * 1e9
let settle_high_ns = (settled_high - 4800.1e-9) * 1e9
let settle_ns = (settle_low_ns + settle_high_ns + abs(settle_low_ns - settle_high_ns)) / 2

* supply power, enabled
let supply_power = -v(supply) * i(vsupply)
meas tran active_power avg supply_power from=5300n to=5400n
let power_mw = active_power * 1000

print start_vbn_mv start_vbp_mv final_drift_mv settle_low_ns settle_high_ns settle_ns power_mw
.endc
.end
