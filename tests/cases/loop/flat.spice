* Flat extraction of a pixel, two pair A fingers on src
.subckt pixel vdd ground gsense code sense vbamp inject mask q
X0 fold1 src taila vdd sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=4 l=4
X1 taila src fold1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=4 l=4
X2 fold2 code taila vdd sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=4 l=4
X3 d gate src ground sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=4 l=1
X4 src n1 ground sky130_fd_pr__res_high_po_0p69 l=3.68
C0 src ground 1.5f
.ends
