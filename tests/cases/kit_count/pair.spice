* Kit-count case: a pair of devices and one nested cell
.subckt pair top bottom
xupper top middle bottom bottom sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlower middle bottom inner
.ends pair

.subckt inner left right
xcap left right sky130_fd_pr__cap_mim_m3_1 w=2 l=2
rplain left right 1k
.ends inner
