* Kit-count case: two pair instances, one lone resistor, one control block
.include tests/cases/kit_count/pair.spice

xfirst a b pair
xsecond b c pair
xlone c 0 0 sky130_fd_pr__res_high_po_1p41 l=8.6 $ trailing comment that names sky130_fd_pr__nfet_01v8
vsource a 0 1

.control
* an x line here is a command, not an instance
.endc
.end
