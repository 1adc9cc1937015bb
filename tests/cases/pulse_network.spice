* stand-in for tia_top whose output gives the pulse bench a pulse of known shape
* flat at amp from 321 ns to 325 ns, then a decay, a slow level, an undershoot term and a bump
.subckt tia_top x vin clamp vg vf vout vo vrep clk en cal_req gain trim4 trim3 trim2 trim1 trim0 done vdd vss
bout vout vss v = 0.9 + (time < 320.4e-9 ? 0 : time < 321e-9 ? {amp} * (time - 320.4e-9) / 0.6e-9
+ : time < 325e-9 ? {amp}
+ : ({amp} - {slow}) * exp(-(time - 325e-9) / {tau}) + {slow} * exp(-(time - 325e-9) / {tau_slow})
+ + {under} * (exp(-(time - 325e-9) / {tau_under}) - exp(-(time - 325e-9) / {tau})))
+ + {bump} * exp(-((time - {bump_at}) / {bump_width}) ^ 2)
rx x vss 1k
rvg vg vss 1k
rvo vo vss 1k
rvrep vrep vss 1k
rdone done vss 1k
rtrim4 trim4 vss 1k
rtrim3 trim3 vss 1k
rtrim2 trim2 vss 1k
rtrim1 trim1 vss 1k
rtrim0 trim0 vss 1k
.ends tia_top
