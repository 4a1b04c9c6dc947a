* Model offset pixels

* The deck sets unit_current and pedestal_current from the edge DAC run, and places the pixels.
.include cells/pixel.spice

* edge supply and the vbamp diode, 1 uA
vsupply vdd 0 {vdd}
xbias vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbamp 0 1u

* code line at code 0, shared by every pixel
icode 0 code {pedestal_current}
xcode code 0 code_resistor

* inject and mask low, every q held on one node
vlow low 0 0
vfrontend q 0 {vdd / 2}

.csparam offset_current = {pedestal_current + 32 * unit_current}
