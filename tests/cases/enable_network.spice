* stand-in for tia_top with known settling, supply current and bias line levels, for the enable bench's measurement code
* vout settles exponentially after the enables at 2200.1 ns (code 0) and 4800.1 ns (code 31)
* the searches leave code 0 until 2.84 us and code 31 after
.subckt tia_top x vin clamp vg vf vout vo vrep clk en cal_req gain trim4 trim3 trim2 trim1 trim0 done vdd vss
xanalog x tia_lines

bout vout vss v = time < 2.2001e-6 ? {final_low} : time < 3.8e-6 ? {final_low} + {step_low} * exp(-(time - 2.2001e-6) / {tau_low})
+ : time < 4.8001e-6 ? 0 : {final_high} + {step_high} * exp(-(time - 4.8001e-6) / {tau_high})

btrim4 trim4 vss v = time > 2.84e-6 ? v(vdd) : 0
btrim3 trim3 vss v = time > 2.84e-6 ? v(vdd) : 0
btrim2 trim2 vss v = time > 2.84e-6 ? v(vdd) : 0
btrim1 trim1 vss v = time > 2.84e-6 ? v(vdd) : 0
btrim0 trim0 vss v = time > 2.84e-6 ? v(vdd) : 0

bsupply vdd vss i = v(en) > 0.9 ? {active_current} : {down_current}

rx x vss 1k
rvg vg vss 1k
rvo vo vss 1k
rvrep vrep vss 1k
rdone done vss 1k
.ends tia_top

.subckt tia_lines x
* light at x moves both lines by light_vbn and light_vbp volts per volt of x while powered down
bvbn vbn 0 v = time < 1e-6 ? 0.5 + {light_vbn} * v(x) : time < 3e-6 ? 0.5 + {vbn_low} : 0.5 + {vbn_high}
bvbp vbp 0 v = time < 1e-6 ? 1.2 + {light_vbp} * v(x) : time < 3e-6 ? 1.2 + {vbp_low} : 1.2 + {vbp_high}
.ends tia_lines
