* two-capacitor cell in the extraction's format
.subckt pixel inj q gate xdda_zero ground
X1 gate xdda_zero sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X2 inj q sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09
Cw1 gate xdda_zero 7.32524e-14
Cw2 q inj 5.6948e-16
Cw3 ground q 3.9333e-16
.ends
