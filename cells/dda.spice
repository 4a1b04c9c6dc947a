* Pixel differential difference amplifier

.subckt dda vdd ground vbamp code src gsense sense out

* Mirror tail currents from vbamp
xtaila vdd vbamp taila vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ the vbamp W/L, 0.9 uA near and 0.7 uA far
xtailb vdd vbamp tailb_cas vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches xtaila

* Cascode tail B from the code line
* Its source then sits where pair A's common source sits, so both tail mirrors see the same drain voltage at every
* code and corner. Tail A needs no cascode, which leaves its mirror 0.28 V beyond saturation in the slow far pixel.
xcasb tailb_cas code tailb tailb_cas sky130_fd_pr__pfet_01v8_lvt w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Vsg within 5 mV of pair A's at twice their current, at every corner

* Pair A, code against src, into the folding nodes
xa1 fold2 code taila taila sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 80 um2 for offset, and L=8 keeps pair B's gm within 1% of pair A's at fast_hot
xa2 fold1 src taila taila sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xa1

* Pair B, gsense against sense, into the same nodes
* Both pairs drain into the folding nodes, so both keep their drain room and lose the same share of signal there.
xb1 fold2 gsense tailb tailb sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches pair A
xb2 fold1 sense tailb tailb sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches pair A

* Feed the folding cascodes
xtop1 vdd vbamp diode vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 80 nA, whose small gm keeps its mismatch off the input
xtop2 vdd vbamp stage1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xtop1

* Bias the folding cascodes
xfoldbias_source vdd vbamp foldbias vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.18 uA at the vbamp W/L
xfoldbias foldbias foldbias ground ground sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong inversion, one overdrive above the weak cascodes

* Fold both pairs
xfold1 diode foldbias fold1 ground sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 80 nA, so the folding nodes sit about 0.17 V up
xfold2 stage1 foldbias fold2 ground sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xfold1

* Sink both pairs and the fold with one mirror
* The load's mismatch reaches the input scaled by its gm over a pair device's, about 2.5, so the load runs at
* the highest overdrive that still leaves it 50 mV beyond saturation in the far pixel at every corner.
xload1 fold1 diode ground ground sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.8 to 1 uA at a W/L of 0.5
xload2 fold2 diode ground ground sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xload1

* Second stage
xdrive out stage1 ground ground sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.8 uA, its Vgs keeps stage1 within 40 mV of the diode node
xsource vdd vbamp out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.8 uA, the vbamp W/L

* Compensate
xcomp out zero sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.57 pF, noise sets at least 1.5 pF
xzero zero stage1 ground sky130_fd_pr__res_high_po_0p35 l=40 $ about 41 kOhm in one segment, which moves the right-half-plane zero from 1.4 to 3.5 MHz
.ends dda
