* Pass device and degeneration

.subckt pass_stage d g s ground

xpass d g s ground sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps the gate 0.3 V clear of the slow_cold far supply

* Degenerate with 13 unit segments
xr1 s n1 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr2 n1 n2 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr3 n2 n3 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr4 n3 n4 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr5 n4 n5 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr6 n5 n6 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr7 n6 n7 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr8 n7 n8 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr9 n8 n9 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr10 n9 n10 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr11 n10 n11 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr12 n11 n12 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xr13 n12 ground ground sky130_fd_pr__res_high_po_0p69 l=3.68

.ends pass_stage
