nought-echo whole circuit: enable, calibration, small step and large pulse

.include ../spice/tia_top.spice
.include ../spice/tia_analog.spice

.param vdd=1.8
.param gain=0

* supply, clock and controls
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclock clock_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 60n 0 60.2n {vdd})
renable enable_source en 50
vrequest request_source 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0)
rrequest request_source cal_req 50
vgain gain_source 0 {vdd*gain}
rgain gain_source gain 50

* photodiode and load
iapd 0 x pwl(0 0 1060n 0 1061n 10u 1180n 10u 1181n 0 1220n 0 1221n 1.5m 1225n 1.5m 1226n 0)
capd x 0 470f
cload vout 0 200f

xtop x x x vg vg vout vo vrep clk en cal_req gain trim4 trim3 trim2 trim1 trim0 done vdd 0 tia_top

.option method=gear
.save v(vout) v(vo) v(vrep) v(done) v(supply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.tran 20p 1280n 0 5n

.control
* ngspice cuts trtol from 7 to 1 where a deck has XSPICE devices, the logic's bridges here,
* which holds the analog to needlessly short steps; 7 is set back
set xtrtol=7
run

* calibration
let code = (16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(supply)
let half_supply = v(supply) / 2
let done_level = v(done) - half_supply
meas tran done_time when done_level=0 rise=1 from=100n
meas tran trim find code at=1050n
let difference = v(vo) - v(vrep)
meas tran offset avg difference from=1000n to=1050n
let done_ns = (done_time - 60.1e-9) * 1e9
if done_time > 990e-9
  echo Error: done rose at $&done_time, inside the measurement windows
end
let offset_mv = abs(offset) * 1000

* transimpedance from the 10 uA step
meas tran before avg v(vout) from=1020n to=1058n
meas tran after avg v(vout) from=1140n to=1178n
let zt_dbohm = 20 * log10(abs(after - before) / 10e-6)

* width of the 1.5 mA pulse at half the limited swing
meas tran base avg v(vout) from=1200n to=1218n
meas tran limited avg v(vout) from=1222n to=1225n
let half = (base + limited) / 2
meas tran leading when v(vout)=$&half cross=1 from=1218n
meas tran trailing when v(vout)=$&half cross=2 from=1218n
let width_ns = (trailing - leading) * 1e9

print zt_dbohm done_ns offset_mv width_ns
.endc
.end
