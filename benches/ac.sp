nought-echo transimpedance and bandwidth at mid-code
.include ../spice/tia_analog.spice

.param gain=0
.param input_dc=0

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
venable enable_source 0 {vdd}
renable enable_source en 50

* range select, low unless a row sets gain
vgain gain_source 0 {vdd*gain}
rgain gain_source high 50

* code 16, comparator clock low
vlow low 0 0
rpos3 low pos3 50
rpos2 low pos2 50
rpos1 low pos1 50
rpos0 low pos0 50
rneg3 low neg3 50
rneg2 low neg2 50
rneg1 low neg1 50
rneg0 low neg0 50
rnegfix low negfix 50
rclock low cmp_clk 50

* photodiode and load
* input_dc is a steady input (ambient light), zero unless a row sets it
iapd 0 x dc {input_dc} ac 1
capd x 0 470f
cload vout 0 200f

xanalog x x x summing summing vout vo vrep pos3 pos2 pos1 pos0 neg3 neg2 neg1 neg0 negfix high
+ cmp_clk cmp en vdd 0 tia_analog

.save v(vout) v(vo)

.control
ac dec 50 100k 20g
meas ac zt find vdb(vout) at=1meg
meas ac core find vdb(vo) at=1meg
meas ac peak max vdb(vout)
let corner_level = zt - 3
meas ac f3 when vdb(vout)=corner_level fall=1
let bw = f3/1e6
let buffer = zt - core
let peaking = peak - zt
echo zt_dbohm = $&zt
echo bw_mhz = $&bw
echo buffer_gain_db = $&buffer
echo peaking_db = $&peaking
.endc
.end
