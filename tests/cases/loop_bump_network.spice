* stand-in for tia_analog whose main and buffer loop gains peak at chosen dc inputs, for the loop bench's refinement
* the third stage is ac coupled at 160 Hz, so x sits at rest + iapd * (rx || rc) whatever the loop gain
* xdc follows x at dc only and gives the input current that sets the gains
* gm3 and gf are scaled by 1 + peak / (1 + ((input - centre) / width)^2), summed over two peaks
.subckt tia_analog x vin clamp vg vf vout vo vrep pos3 pos2 pos1 pos0 neg3 neg2 neg1 neg0 negfix high
+ cmp_clk cmp en vdd vss
vrest rest vss 0.9

g1 n1 vss vin rest {gm1}
r1 n1 vss {r1}
c1 n1 vss {1/(6.2831853*r1*f1)}
g2 n2 vss n1 vss {gm2}
r2 n2 vss {r2}
c2 n2 vss {1/(6.2831853*r2*f2)}
ccouple n2 n2ac 1n
rcouple n2ac vss 1e6
rx x rest {rx}

rsense x xdc 1e9
csense xdc vss 1m
binput input vss v = (v(xdc) - v(rest)) * (1/{rx} + 1/{rc})
bmain main vss v = 1 + {main_a} / (1 + pow((v(input) - {main_a_ua}*1e-6) / ({width_ua}*1e-6), 2))
+ + {main_b} / (1 + pow((v(input) - {main_b_ua}*1e-6) / ({width_ua}*1e-6), 2))
bbuffer buffer vss v = 1 + {buffer_a} / (1 + pow((v(input) - {buffer_a_ua}*1e-6) / ({width_ua}*1e-6), 2))
b3 x vss i = {gm3} * v(n2ac) * v(main)

rc clamp rest {rc}
ga na vss clamp rest {ga}
ra na vss {ra}
ca na vss {1/(6.2831853*ra*fa)}
gx vss x na vss {gx}

gb nb vss vg vss {gb}
rb nb vss {rb}
cb nb vss {1/(6.2831853*rb*fb)}
bf vss vf i = {gf} * v(nb) * v(buffer)
rf vf vss {rf}
cf vf vss {cf}

rout vout vss 1k
rvo vo vss 1k
rvrep vrep vss 1k
.ends tia_analog
