* Row stimulus and loads

.include cells/code_decoder.spice
.include cells/dac_array.spice
.include cells/pixel.spice
.include cells/edge.spice
.include benches/parts/charge_amp.spice
.include benches/parts/design.spice

* edge supply, reference current and gain select
* A corner may set high_gain to 0 for a low-gain run, since its parameters follow the deck.
.param high_gain = 1
vsupply vdd 0 {vdd}
iref vdd iref 1u
vhigh_gain hg_drive 0 {vdd * high_gain}
rhigh_gain hg_drive hg 1k

* edge DAC
xedge vdd 0 iref hg code0 code1 code2 code3 code4 code5 code6 code7 code sense vbamp edge

* inject drive, 1 kOhm and 1 ns edges
vinject inject_drive 0 pulse(0 {vdd} 200n 1n 1n 5u 10u)
rinject inject_drive inject 1k

* mask pins of the complete pixels, low through 1 kOhm from their own ground
vmask_near mask_near_drive grow_1 0
rmask_near mask_near_drive mask_near 1k
vmask_far mask_far_drive grow_64 0
rmask_far mask_far_drive mask_far 1k

* front ends, each behind a 0 V ammeter on q
vfrontend frontend 0 {vdd}
vq_near q_near q_near_in 0
xfront_near q_near_in out_near frontend 0 charge_amp
vq_far q_far q_far_in 0
xfront_far q_far_in out_far frontend 0 charge_amp

* integrate each ammeter current on 1 fF, so 1 V is 1 fC
* The integrating capacitor steps with the same method as the circuit's own, so the sum stays exact
* across the sub-ns current pulse where a sum over the saved points does not.
fcharge_near 0 charge_near vq_near 1
ccharge_near charge_near 0 1f
rcharge_near charge_near 0 1e15
fcharge_far 0 charge_far vq_far 1
ccharge_far charge_far 0 1f
rcharge_far charge_far 0 1e15

.csparam vdd_level = {vdd}
