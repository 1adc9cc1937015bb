trim dac span and step at the amplifier output
.include ../spice/tia_analog.spice

.param gain=0

.param t15=1u t17=1.5u t0=2u t31=2.5u t16=3u tend=3.5u
.param edge=200p

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
venable enable_source 0 pwl(0 0 20n 0 {20n+edge} {vdd})
renable enable_source en 50

* range select, low unless a row sets gain
vgain gain_source 0 {vdd*gain}
rgain gain_source high 50

* photodiode, dark
iapd 0 x 0
capd x 0 470f

* codes 16, 15, 17, 0, 31, then 16 again
vpos0 pos0_source 0 pwl(0 0 {t17} 0 {t17+edge} {vdd} {t0} {vdd} {t0+edge} 0 {t31} 0 {t31+edge} {vdd} {t16} {vdd} {t16+edge} 0)
vpos1 pos1_source 0 pwl(0 0 {t31} 0 {t31+edge} {vdd} {t16} {vdd} {t16+edge} 0)
vpos2 pos2_source 0 pwl(0 0 {t31} 0 {t31+edge} {vdd} {t16} {vdd} {t16+edge} 0)
vpos3 pos3_source 0 pwl(0 0 {t31} 0 {t31+edge} {vdd} {t16} {vdd} {t16+edge} 0)
vneg0 neg0_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t31} {vdd} {t31+edge} 0)
vneg1 neg1_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t31} {vdd} {t31+edge} 0)
vneg2 neg2_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t31} {vdd} {t31+edge} 0)
vneg3 neg3_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t31} {vdd} {t31+edge} 0)
vnegfix negfix_source 0 pwl(0 0 {t15} 0 {t15+edge} {vdd} {t17} {vdd} {t17+edge} 0 {t0} 0 {t0+edge} {vdd} {t31} {vdd} {t31+edge} 0)
rpos0 pos0_source pos0 50
rpos1 pos1_source pos1 50
rpos2 pos2_source pos2 50
rpos3 pos3_source pos3 50
rneg0 neg0_source neg0 50
rneg1 neg1_source neg1 50
rneg2 neg2_source neg2 50
rneg3 neg3_source neg3 50
rnegfix negfix_source negfix 50
vclock cmp_clk 0 0

xanalog x x x summing summing vout vo vrep pos3 pos2 pos1 pos0 neg3 neg2 neg1 neg0 negfix high
+ cmp_clk cmp en vdd 0 tia_analog
cload vout 0 200f

.control
tran 1n 3.5u 0 10n
meas tran vo16 avg v(vo) from=0.8u to=1u
meas tran vo15 avg v(vo) from=1.4u to=1.5u
meas tran vo17 avg v(vo) from=1.9u to=2u
meas tran vo0 avg v(vo) from=2.4u to=2.5u
meas tran vo31 avg v(vo) from=2.9u to=3u
meas tran vo16_again avg v(vo) from=3.4u to=3.5u

* signed so that a reversed dac shows up as a negative span
let span_up = 1000*(vo16 - vo31)
let span_down = 1000*(vo0 - vo16)
let step = 1000*(vo0 - vo31)/31
let step_15 = 1000*(vo15 - vo16)
let step_17 = 1000*(vo16 - vo17)
let return_16 = 1000*(vo16_again - vo16)
let vo_16 = 1000*vo16
echo span_up_mv = $&span_up
echo span_down_mv = $&span_down
echo step_mv = $&step
echo step_15_16_mv = $&step_15
echo step_16_17_mv = $&step_17
echo return_16_mv = $&return_16
echo vo_16_mv = $&vo_16
.endc
.end
