* stand-in for tia_top with known settling after each gain edge, for the range bench's measurement code
* vout moves by step_up at 1000.1 ns and by step_down at 1400.1 ns, and settles exponentially
* a gaussian spike_up or spike_down, 2 ns wide, rides on each change 5 ns after it
.subckt tia_top x vin clamp vg vf vout vo vrep clk en cal_req gain trim4 trim3 trim2 trim1 trim0 done vdd vss
bout vout vss v = time < 1.0001e-6 ? 0.8 : time < 1.4001e-6 ? 0.8 + {step_up} * (1 - exp(-(time - 1.0001e-6) / {tau_up}))
+ + {spike_up} * exp(-pow((time - 1.0051e-6) / 2e-9, 2))
+ : 0.8 + {step_up} + {step_down} * (1 - exp(-(time - 1.4001e-6) / {tau_down}))
+ + {spike_down} * exp(-pow((time - 1.4051e-6) / 2e-9, 2))
bdone done vss v = time > {done_at} ? v(vdd) : 0
rx x vss 1k
rvg vg vss 1k
rvo vo vss 1k
rvrep vrep vss 1k
rtrim4 trim4 vss 1k
rtrim3 trim3 vss 1k
rtrim2 trim2 vss 1k
rtrim1 trim1 vss 1k
rtrim0 trim0 vss 1k
.ends tia_top
