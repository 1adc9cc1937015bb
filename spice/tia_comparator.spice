.subckt tia_comparator inp inn clk outp vddc vss

* input pair
* 20 um2 a side, for an offset sigma near 1.5 mV with the latch
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp sidep inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinn siden inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* latch
* l=0.3 keeps the latch's share of the offset under the pair's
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
ctail tail vss 5f
csidep sidep vss 5f
csiden siden vss 5f
clatchp latchp vss 5f
clatchn latchn vss 5f
coutp outp vss 5f
coutn outn vss 5f
.ends tia_comparator
