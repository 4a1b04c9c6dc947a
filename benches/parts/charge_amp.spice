* Bench charge amplifier

.subckt charge_amp in out vdd ground

* Model the detector
cdetector in ground 100f

* Bias at about 5 uA
xbiasres vdd nbias ground sky130_fd_pr__res_high_po_1p41 l=950 $ about 220 kOhm from the supply
xbiasn nbias nbias ground ground sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, sets the sinks
xsinkrep casp nbias ground ground sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the bias into the replica
xreplica casp casp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the input device, puts casp at the input's rest level

* Amplify with a cascoded common source
xinput fold in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high Vt leaves room for the cascode
xcascode out casp fold vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, so it sits 0.4 V under the supply
xsink out nbias ground ground sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance

* Integrate on the feedback capacitor
xfeedback out in sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 52 fF, 0.1 V for the full-scale charge

* Reset continuously through a long device just above threshold
* A weak-inversion reset of a few pA loses the operating point to gmin, so this one is stronger.
* Its gate sits a fixed bench offset under the input's rest level, so the reset follows the corner.
vresetshift casp resetgate 0.55
xreset out resetgate in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, MOhms against the feedback capacitor

.ends charge_amp
