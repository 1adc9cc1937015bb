nought-echo range change with en high, on the whole circuit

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

* gain up at 1000 ns and down at 1400 ns, after both searches
vgain gain_source 0 pwl(0 0 1000n 0 1000.2n {vdd} 1400n {vdd} 1400.2n 0)
rgain gain_source gain 50

* photodiode, dark, and load
iapd 0 x 0
capd x 0 470f
cload vout 0 200f

xtop x x x vg vg vout vo vrep clk en cal_req gain trim4 trim3 trim2 trim1 trim0 done vdd 0 tia_top

.option method=gear
.save v(vout) v(done) v(supply)
* the excursion is a peak of a few nanoseconds: it moved by 5 to 7 mV with trtol at 7, even
* with this step, so the step and ngspice's trtol of 1 are kept
.tran 0.1n 1800n 0 0.2n

.control
run
let done_level = v(done) - v(supply) / 2
meas tran done_time when done_level=0 rise=1 from=100n
if done_time > 990e-9
  echo Error: done rose at $&done_time, after the first range change
end

* final levels, and the last time vout was 10 mV away from them
meas tran final_high avg v(vout) from=1350n to=1400n
meas tran final_low avg v(vout) from=1750n to=1800n
let error_high = abs(v(vout) - final_high)
let error_low = abs(v(vout) - final_low)
meas tran away_high max error_high from=1000.1n to=1400n
meas tran away_low max error_low from=1400.1n to=1800n

* a change that never leaves the 10 mV band has settled at once
let settle_up_ns = 0
if away_high > 0.01
  meas tran settled_high when error_high=0.01 cross=last from=1000.1n to=1400n
  let settle_up_ns = (settled_high - 1000.1e-9) * 1e9
end
let settle_down_ns = 0
if away_low > 0.01
  meas tran settled_low when error_low=0.01 cross=last from=1400.1n to=1800n
  let settle_down_ns = (settled_low - 1400.1e-9) * 1e9
end
let settle_ns = (settle_up_ns + settle_down_ns + abs(settle_up_ns - settle_down_ns)) / 2
let step_mv = abs(final_high - final_low) * 1000

* excursion of each change, the largest distance from the level the output settles to
let range_glitch_up_mv = away_high * 1000
let range_glitch_down_mv = away_low * 1000
let range_glitch_mv = (range_glitch_up_mv + range_glitch_down_mv + abs(range_glitch_up_mv - range_glitch_down_mv)) / 2
print settle_up_ns settle_down_ns settle_ns step_mv range_glitch_up_mv range_glitch_down_mv range_glitch_mv
.endc
.end
