* Aboline row at code 255, ground sensed at the edge
.include benches/parts/row_uncompensated_netlist.spice
.include benches/parts/row_stimulus.spice
.csparam code_set = 255
.include benches/parts/code_bits.spice
.include benches/parts/row_charge.spice
.end
