* Pixel differential difference amplifier

.subckt dda vdd ground vbamp code src gsense sense out

* Mirror tail currents from vbamp
xtaila vdd vbamp taila vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the vbamp W/L at the longest bin; 100 um2, since the tail ratio sets the ground rejection
xtailb vdd vbamp tailb_cas vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xtaila

* Cascode tail B from the code line
* Its source then sits where pair A's common source sits, so both tail mirrors see the same drain voltage at every
* code and corner; tail A needs no cascode, which leaves its mirror 0.37 V of room in the slow far pixel.
xcasb tailb_cas code tailb tailb_cas sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ two pair A devices wide, at their current density and Vsg

* Pair A, code against src, into the folding nodes
xa1 fold2 code taila taila sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 320 um2 for offset; L=8 raises Vsg, the drain room of pair B
xa2 fold1 src taila taila sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xa1

* Pair B, gsense against sense, into the same nodes
* Both pairs drain into the folding nodes, so both keep their drain room and lose the same share of signal there.
xb1 fold2 gsense tailb tailb sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches pair A
xb2 fold1 sense tailb tailb sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches pair A

* Feed the folding cascodes
xtop1 vdd vbamp diode vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=20 ad=0.363 as=0.363 pd=3.08 ps=3.08 $ 0.25 uA at the vbamp W/L; the longest bin, since its mismatch reaches the input
xtop2 vdd vbamp stage1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=20 ad=0.363 as=0.363 pd=3.08 ps=3.08 $ matches xtop1

* Bias the folding cascodes
xfoldbias_source vdd vbamp foldbias vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA at the vbamp W/L
xfoldbias foldbias foldbias ground ground sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong inversion, one overdrive above the weak cascodes

* Fold both pairs
xfold1 diode foldbias fold1 ground sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, so the folding nodes sit that overdrive up, 0.15 to 0.2 V
xfold2 stage1 foldbias fold2 ground sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xfold1

* Sink both pairs and the fold with one mirror
xload1 fold1 diode ground ground sky130_fd_pr__nfet_01v8_lvt w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.1 uA; long, so its gm stays near three pair devices'; 240 um2 for offset
xload2 fold2 diode ground ground sky130_fd_pr__nfet_01v8_lvt w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xload1

* Second stage
xdrive out stage1 ground ground sky130_fd_pr__nfet_01v8_lvt w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 uA near the load's density, little systematic offset
xsource vdd vbamp out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, 1 um per uA at L=4 as vbamp

* Compensate
xcomp out zero sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.57 pF, noise sets at least 1.5 pF
xzero zero stage1 ground sky130_fd_pr__res_high_po_1p41 l=450 $ about 118 kOhm; its zero cancels the pole of the load gates at the diode node
.ends dda
