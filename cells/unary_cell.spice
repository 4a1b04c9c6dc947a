* Unary current cell

.subckt unary_cell vdd vbp vbc on on_n out dump
xsource tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so strong inversion holds the unit sigma near 0.8%
xcascode common vbc tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt so that vbc stays well above ground at slow_cold
xout out on_n common vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide lvt keeps common low, under the cascode's drain limit
xdump dump on common vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xout, so common does not move when steering
.ends unary_cell
