* written for the model bench's tests in the style of Magic's extraction: numbered devices,
* dummy resistors tied to vss, the MIM capacitor and a wire capacitance beside RF1, and RF1
* with its ends in the other order
.subckt tia_buffer vi vg vf vout en_b vddb vss
xrin vo fb vss sky130_fd_pr__res_high_po_1p41 l=3.5
.ends

.subckt tia_core vin fb clamp vo vrep vdda vss
X14 v2 vo vss sky130_fd_pr__res_high_po_1p41 l=1.5
X27 vo fb sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X36 vss vss vss sky130_fd_pr__res_high_po_1p41 l=11.5
X153 v2 ga vss sky130_fd_pr__res_high_po_0p35 l=1.5
X354 fb vo vss sky130_fd_pr__res_high_po_1p41 l=11.5
C3 vo fb 1.21f
.ends
