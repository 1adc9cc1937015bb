* two resistors between vo and fb, which the bench can't take as RF1
.subckt tia_core vin fb clamp vo vrep vdda vss
xrf1a vo fb vss sky130_fd_pr__res_high_po_1p41 l=5.75
xrf1b vo fb vss sky130_fd_pr__res_high_po_1p41 l=5.75
.ends tia_core
