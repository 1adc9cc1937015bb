nought-echo 1.5 mA pulse on the whole circuit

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
* the pulse is 5 ns wide at half height and the output is watched for 40 ns after it,
* all before the search first moves the code from 16 about 400 ns after enable
iapd 0 x pwl(0 0 320n 0 321n 1.5m 325n 1.5m 326n 0)
capd x 0 470f
cload vout 0 200f

xtop x x x vg vg vout vo vrep clk en cal_req gain trim4 trim3 trim2 trim1 trim0 done vdd 0 tia_top

.option method=gear
.save v(vout)
.tran 20p 372n 0 50p

.control
run
meas tran base avg v(vout) from=300n to=318n
meas tran limited avg v(vout) from=322n to=325n
let half = (base + limited) / 2
let swing_mv = abs(limited - base) * 1000
meas tran leading when v(vout)=$&half cross=1 from=318n
meas tran trailing when v(vout)=$&half cross=2 from=318n
let width_ns = (trailing - leading) * 1e9

* rebound: the largest rise above the higher of the base and the lowest level so far,
* from the trailing crossing for 40 ns, so a plain decay and the return from an undershoot read zero
* recovery: from the trailing crossing until the output stays within 5 mV of its base
let window_end = trailing + 40n
set trailing_at = $&trailing
set window_at = $&window_end
set base_at = $&base
linearize v(vout)
let output = v(vout)
let step = time[1] - time[0]
let j = floor(($trailing_at - time[0]) / step) + 1
let last = length(output) - 1
let lowest = output[j]
let rebound = 0
let outside = $trailing_at
while j <= last
  if time[j] <= $window_at
    if output[j] < lowest
      let lowest = output[j]
    end
    let floor_level = (lowest + $base_at + abs(lowest - $base_at)) / 2
    if output[j] - floor_level > rebound
      let rebound = output[j] - floor_level
    end
  end
  if abs(output[j] - $base_at) > 5m
    let outside = time[j]
  end
  let j = j + 1
end
set rebound_at = $&rebound
set outside_at = $&outside
let fits = time[last] ge $window_at
let settles = outside lt time[last] - 2 * step
set fits_at = $&fits
set settles_at = $&settles
setplot tran1
print swing_mv width_ns

* a pulse that ends too late for the window, or an output still away from its base when the
* run ends, prints no rebound or recovery, so those rows fail while the width is still judged
if $fits_at
  let rebound_mv = $rebound_at * 1000
  print rebound_mv
else
  echo the rebound window ends after the run, so no rebound is printed
end
if $settles_at
  let recovery_ns = ($outside_at - trailing) * 1e9
  print recovery_ns
else
  echo the output is not within 5 mV of its base when the run ends, so no recovery is printed
end
.endc
.end
