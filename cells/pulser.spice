* Steering pulser

.subckt pulser vdd ground inject mask d inj q

* Form inject and not mask
xinvp inject_n inject vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xinvn inject_n inject ground ground sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xnorp1 norp inject_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair, twice the inverter
xnorp2 steer mask norp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair, twice the inverter
xnorn1 steer inject_n ground ground sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xnorn2 steer mask ground ground sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* Complement the steering signal
xsteerp steer_n steer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xsteern steer_n steer ground ground sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* Steer the pixel current
xtoload inj steer d ground sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vgs near 0.9 V at 10 uA leaves both it and the pass device saturated
xtodummy dummy steer_n d ground sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xtoload

* Load with 22 unit segments
xload1 vdd load1 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload2 load1 load2 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload3 load2 load3 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload4 load3 load4 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload5 load4 load5 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload6 load5 load6 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload7 load6 load7 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload8 load7 load8 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload9 load8 load9 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload10 load9 load10 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload11 load10 load11 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload12 load11 load12 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload13 load12 load13 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload14 load13 load14 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload15 load14 load15 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload16 load15 load16 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload17 load16 load17 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload18 load17 load18 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload19 load18 load19 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload20 load19 load20 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload21 load20 load21 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xload22 load21 inj ground sky130_fd_pr__res_high_po_0p69 l=3.68

* Match the load with a dummy of 22 segments
xdummy1 vdd dummy1 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy2 dummy1 dummy2 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy3 dummy2 dummy3 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy4 dummy3 dummy4 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy5 dummy4 dummy5 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy6 dummy5 dummy6 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy7 dummy6 dummy7 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy8 dummy7 dummy8 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy9 dummy8 dummy9 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy10 dummy9 dummy10 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy11 dummy10 dummy11 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy12 dummy11 dummy12 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy13 dummy12 dummy13 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy14 dummy13 dummy14 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy15 dummy14 dummy15 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy16 dummy15 dummy16 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy17 dummy16 dummy17 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy18 dummy17 dummy18 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy19 dummy18 dummy19 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy20 dummy19 dummy20 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy21 dummy20 dummy21 ground sky130_fd_pr__res_high_po_0p69 l=3.68
xdummy22 dummy21 dummy ground sky130_fd_pr__res_high_po_0p69 l=3.68

* Inject through the capacitor
xinj inj q sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ about 10 fF

.ends pulser
