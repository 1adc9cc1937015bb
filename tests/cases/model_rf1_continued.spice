* RF1 written over two lines
.subckt tia_core vin fb clamp vo vrep vdda vss
xrf1 vo fb vss
+ sky130_fd_pr__res_high_po_1p41 l=5.75
xcf vo fb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends tia_core
