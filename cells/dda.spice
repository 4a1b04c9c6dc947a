* Pixel differential difference amplifier

.subckt dda vdd ground vbamp code src gsense sense out

* Mirror tail currents from vbamp
xtaila vdd vbamp taila_cas vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, 1 um per uA at L=4 as vbamp
xtailb vdd vbamp tailb_cas vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, 1 um per uA at L=4 as vbamp

* Cascode both tails from the code line
* Both cascode gates sit on code, so the two tail mirrors see the same drain voltage.
xcasa taila_cas code taila vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so its Vsg sits above the input pair's near threshold
xcasb tailb_cas code tailb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcasa

* Pair A, code against src
xa1 stage1 code taila taila sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for a higher Vsg that keeps pair B clear of its drains; 64 um2 for offset
xa2 diode src taila taila sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xa1

* Pair B, gsense against sense
* Each pair's body is its own tail, so both pairs compress alike.
xb1 stage1 gsense tailb tailb sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches pair A
xb2 diode sense tailb tailb sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches pair A

* Load both pairs with one mirror
xload1 diode diode ground ground sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ deep weak inversion keeps the pair B drains low; 160 um2 for offset
xload2 stage1 diode ground ground sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ matches xload1

* Second stage
xdrive out stage1 ground ground sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ same current and size as the load, no systematic offset
xsource vdd vbamp out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, 1 um per uA at L=4 as vbamp

* Compensate
xcomp out zero sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.57 pF, noise sets at least 1.5 pF
xzero zero stage1 ground sky130_fd_pr__res_high_po_1p41 l=170 $ about 40 kOhm, above 1/gm of xdrive, moves the zero into the left half plane

.ends dda
