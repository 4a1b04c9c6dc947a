* Edge code resistor

.subckt code_resistor code sense
* one degeneration unit segment, so the ratio tracks
xr code sense sense sky130_fd_pr__res_high_po_0p69 l=3.68
.ends code_resistor
