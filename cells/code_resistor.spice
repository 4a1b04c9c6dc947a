* Edge code resistor

.subckt code_resistor code sense
* one degeneration unit segment, so the ratio tracks
xr code sense sense sky130_fd_pr__res_high_po_1p41 l=8.6
.ends code_resistor
