* DAC bias reference

.subckt reference vdd ground iref hg vbp vbc vbamp ped
* Take the bench current into an NMOS diode
xinput iref iref ground ground sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the sinks keep ratio with 0.3 V on their drains

* Sinks of 1 uA each
xsink_amp vbamp iref ground ground sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xinput
xsink_cascode vbc iref ground ground sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xinput
xsink_main vbp iref ground ground sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xinput
xsink_gain gain iref ground ground sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xinput
xsink_pedestal_a vbped iref ground ground sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xinput
xsink_pedestal_b vbped iref ground ground sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xinput

* Gain select
* hg adds the second microampere to the unit master, so the unit current doubles.
xgain_switch vbp hg gain ground sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA through it drops about 1 mV

* Amplifier bias diode
xamp vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ size shared with the pixel mirrors

* Cascode bias diode
xcascode_bias vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak diode, about 0.5 V above a unit cascode's source-gate drop, the unit sources' drain room

* Unit master, four unit cells at 0.5 or 0.25 uA each
xmain0 main vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
xmain1 main vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
xmain2 main vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
xmain3 main vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
xmain_cascode vbp vbc main vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode, so main sits where a cell's tail sits

* Pedestal master, four unit cells at 0.5 uA in both gains
xmaster0 master vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
xmaster1 master vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
xmaster2 master vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
xmaster3 master vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
xmaster_cascode vbped vbc master vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode

* Pedestal source, twenty unit cells
* The pedestal's own mismatch is common to the row, so each instance carries two cells.
xpedestal0 pedestal vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit sources
xpedestal1 pedestal vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit sources
xpedestal2 pedestal vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit sources
xpedestal3 pedestal vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit sources
xpedestal4 pedestal vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit sources
xpedestal5 pedestal vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit sources
xpedestal6 pedestal vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit sources
xpedestal7 pedestal vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit sources
xpedestal8 pedestal vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit sources
xpedestal9 pedestal vbped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit sources
xpedestal_cascode ped vbc pedestal vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 m=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
.ends reference
