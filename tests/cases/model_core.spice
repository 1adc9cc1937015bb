* linear stand-in for tia_core with a known two-pole amplifier, for the model bench's measurement code
* vo = -a0 vin with a0 = gm1 r1 gm2 r2 = 15, poles f1 and f2
* the gate carries cgate and a miller branch (cmiller with rmiller in series), the clamp a conductance gclamp
.subckt stand_in_res r0 r1 sub l=1
r0 r0 r1 {250*l}
.ends stand_in_res

.subckt tia_core vin fb clamp vo vrep vdda vss
vrest rest vss 0.9

g1 n1 rest vin rest 20m
r1 n1 rest 1k
c1 n1 rest {1/(6.2831853*1k*1.5g)}
g2 rest n2 n1 rest 1m
r2 n2 rest 750
c2 n2 rest {1/(6.2831853*750*4g)}
e3 drive rest n2 rest 1
rout drive vo 10

cgate vin rest 400f
cmiller vin miller 800f
rmiller miller rest {1/(6.2831853*800f*150meg)}
rclamp clamp rest {1/34u}

xrf1 vo fb vss stand_in_res l=11.7
cf vo fb 36f
rrep vrep rest 1k
.ends tia_core
