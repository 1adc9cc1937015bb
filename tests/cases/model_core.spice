* linear stand-in for tia_core, for the model bench's measurement code
* vo = -a0 vin with a0 = 15 and real poles at 1.5, 4 and 9 GHz, behind 10 ohm
* the gate carries cgate and a miller branch (cmiller with rmiller in series), the clamp a conductance
* rf1a 2875 ohm and rf1b 3000 ohm, a switch of 70 ohm closed and 50 Mohm open across rf1b, 115 fF on mid
.subckt stand_in_res r0 r1 sub l=1
r0 r0 r1 {250*l}
.ends stand_in_res

* ngspice's switch element stayed open in this deck's ac sweeps, so the channel is a conductance
.subckt stand_in_nfet d g s b
b0 d s i = v(d, s) * (v(g, b) > 0.9 ? 1 / 140 : 1e-8)
.ends stand_in_nfet

.subckt stand_in_pfet d g s b
b0 d s i = v(d, s) * (v(b, g) > 0.9 ? 1 / 140 : 1e-8)
.ends stand_in_pfet

.subckt tia_core vin fb clamp vo vrep high vdda vss
vrest rest vss 0.9

g1 n1 rest vin rest 20m
r1 n1 rest 1k
c1 n1 rest {1/(6.2831853*1k*1.5g)}
g2 rest n2 n1 rest 1m
r2 n2 rest 750
c2 n2 rest {1/(6.2831853*750*4g)}
e3 n3 rest n2 rest 1
r3 n3 n4 100
c3 n4 rest {1/(6.2831853*100*9g)}
e4 drive rest n4 rest 1
rout drive vo 10

cgate vin rest 400f
cmiller vin miller 800f
rmiller miller rest {1/(6.2831853*800f*150meg)}
rclamp clamp rest {1/34u}

* the active inverter's gate and the clamp's source, which the model bench probes
* the gate is four times the input's excursion behind 1 ns, the source its inverse
egate gate_drive rest vin rest 4
rgate gate_drive ga 1k
cga ga rest 1p
esource va rest rest ga 1

xrf1a mid fb vss stand_in_res l=11.5
xrf1b vo mid vss stand_in_res l=12
cmid mid vss 115f
cf mid fb 36f
cb vo mid 60f
xrange_n vo high_b mid vss stand_in_nfet
xrange_p mid high_buf vo vdda stand_in_pfet
ehigh_b high_b vss vdda high 1
ehigh_buf high_buf vss high vss 1
rrep vrep rest 1k
.ends tia_core
