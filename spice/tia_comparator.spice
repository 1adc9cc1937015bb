.subckt tia_comparator inp inn clk outp vddc vss

* preamplifier
* a steady preamplifier is placed ahead of the latch, so no switched gate charge
* reaches vo and vrep. A latch input pair on those nodes pulls the softer vrep
* about 40 mV down at each decision and moves the trip point by about 17 mV.
* offset sigma 1.1 mV and mean +0.7 mV at tt, ss_cold and ff_hot, 30 seeds of the
* comparator alone. 30 uA at tt with a decision every 40 ns, 22 uA of it steady.
* 24 um2 a side, gm/id 22 at 11 uA, most of the offset
xamp_inp amp_n inp amp_tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xamp_inn amp_p inn amp_tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 10 kohm, 22 uA at tt, 12 uA at ss_cold, 36 uA at ff_hot
xamp_tail amp_tail vss vss sky130_fd_pr__res_high_po_0p69 l=20
* 19 kohm, gain 4.7 at tt and 3.5 at ss_cold, outputs near 1.6 V
xload_p vddc amp_p vss sky130_fd_pr__res_high_po_0p69 l=40
xload_n vddc amp_n vss sky130_fd_pr__res_high_po_0p69 l=40

* input pair
* keep the tail weak. At the 1.6 V input level a strong tail drives the pair
* into triode within 150 ps, and the decision then falls to the latch and to
* the state of the set-reset latch behind it (about 1.5 mV of hysteresis).
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4.8 um2 a side, its offset divided by the preamplifier's gain
xinp sidep amp_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn siden amp_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* latch
* l=0.3 keeps the latch's share of the offset small
xlatchn_p latchp latchn sidep vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatchn_n latchn latchp siden vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatchp_p latchp latchn vddc vddc sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatchp_n latchn latchp vddc vddc sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reset while clk is low
xresetp latchp clk vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetn latchn clk vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetsp sidep clk vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetsn siden clk vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set-reset latch
* latchp falls first when inp is above inn, and that sets outp
xoutp_pa outp latchp vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp_pb outp outn vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp_na outp latchp outp_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp_nb outp_mid outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn_pa outn latchn vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn_pb outn outp vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn_na outn latchn outn_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn_nb outn_mid outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, until drawn
camp_p amp_p vss 5f
camp_n amp_n vss 5f
camp_tail amp_tail vss 5f
ctail tail vss 5f
csidep sidep vss 5f
csiden siden vss 5f
clatchp latchp vss 5f
clatchn latchn vss 5f
coutp outp vss 5f
coutn outn vss 5f
.ends tia_comparator
