* Edge code resistor

.subckt code_resistor code sense
* the degeneration's unit segment, 0.175 um shorter so that 275 unit currents give 300 mV at tt
xr code sense sense sky130_fd_pr__res_high_po_0p69 l=3.505
.ends code_resistor
