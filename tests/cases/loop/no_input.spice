* Pixel whose amplifier input is not on src
.subckt pixel vdd ground gsense code sense vbamp inject mask q
X0 fold1 source taila vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
X3 d gate src ground sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends
