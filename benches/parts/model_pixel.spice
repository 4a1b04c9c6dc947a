* Model pixel, driven like the row

* The deck sets unit_current and pedestal_current from the edge DAC run first.
.include cells/pixel.spice
.include benches/parts/charge_amp.spice

* edge supply, and the pixel's own rails that the control block moves
vsupply vdd 0 {vdd}
vpixel_supply pixel_vdd 0 {vdd}
vpixel_ground pixel_ground 0 0
vgsense gsense pixel_ground 0

* vbamp diode at the edge, 1 uA
xbias vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbamp 0 1u

* code line: the DAC current into one code resistor
icode 0 code {pedestal_current + 255 * unit_current}
xcode code sense code_resistor
vsense sense 0 0

* inject drive, 1 kOhm and 1 ns edges, as in the row
vinject inject_drive 0 pulse(0 {vdd} 200n 1n 1n 5u 10u)
rinject inject_drive inject 1k

xpixel pixel_vdd pixel_ground gsense code sense vbamp inject pixel_ground q pixel

* front end behind a 0 V ammeter on q
vfrontend frontend 0 {vdd}
vq q q_in 0
xfront q_in out frontend 0 charge_amp

* integrate the ammeter current on 1 fF, as the row does
fcharge 0 charge vq 1
ccharge charge 0 1f
rcharge charge 0 1e15

.csparam vdd_level = {vdd}
.csparam full_current = {pedestal_current + 255 * unit_current}
.csparam zero_current = {pedestal_current}
.param ground_step = 0.04
.csparam ground_step = {ground_step}
.csparam supply_low = {vdd - ground_step}

.control
* read the degeneration voltage and supply current at codes 255 and 0
op
let full_code_v = v(code) - v(sense)
let full_deg_v = v(xpixel.src) - v(pixel_ground)
let full_supply_a = -i(vpixel_supply)
set full_code = "$&full_code_v"
set full_deg = "$&full_deg_v"
set full_supply = "$&full_supply_a"
alter icode dc = $&zero_current
op
let zero_code_v = v(code) - v(sense)
let zero_deg_v = v(xpixel.src) - v(pixel_ground)
let zero_supply_a = -i(vpixel_supply)
set zero_code = "$&zero_code_v"
set zero_deg = "$&zero_deg_v"
set zero_supply = "$&zero_supply_a"
alter icode dc = $&full_current

* raise gsense alone by 10 mV
alter vgsense dc = 0.01
op
let follow_v = v(xpixel.src) - v(pixel_ground)
set follow_deg = "$&follow_v"
alter vgsense dc = 0

* raise the pixel ground and its gsense together
alter vpixel_ground dc = $&ground_step
op
let raised_v = v(xpixel.src) - v(pixel_ground)
set raised_deg = "$&raised_v"
alter vpixel_ground dc = 0

* drop the pixel supply alone
alter vpixel_supply dc = $&supply_low
op
let lowered_v = v(xpixel.src) - v(pixel_ground)
set lowered_deg = "$&lowered_v"
let lowered_supply_a = -i(vpixel_supply)
set lowered_supply = "$&lowered_supply_a"
alter vpixel_supply dc = $&vdd_level

echo "pixel_full_code_v = $full_code"
echo "pixel_full_deg_v = $full_deg"
echo "pixel_full_supply_a = $full_supply"
echo "pixel_zero_code_v = $zero_code"
echo "pixel_zero_deg_v = $zero_deg"
echo "pixel_zero_supply_a = $zero_supply"
echo "pixel_follow_deg_v = $follow_deg"
echo "pixel_raised_deg_v = $raised_deg"
echo "pixel_lowered_deg_v = $lowered_deg"
echo "pixel_lowered_supply_a = $lowered_supply"
echo "pixel_ground_step_v = $&ground_step"

* inject once at code 255
option noinit
save v(charge) v(xpixel.inj) v(q)
tran 0.5n 1.3u 0 2n
let charge_start = 0
let charge_end = 0
let inj_start = 0
let inj_end = 0
let q_start = 0
let q_end = 0
meas tran charge_start find v(charge) at=190n
meas tran charge_end find v(charge) at=1.19u
meas tran inj_start find v(xpixel.inj) at=190n
meas tran inj_end find v(xpixel.inj) at=1.19u
meas tran q_start find v(q) at=190n
meas tran q_end find v(q) at=1.19u
if (charge_end = 0) | (inj_end = 0) | (q_end = 0)
  echo "Error: a pixel transient measure did not run"
end
let pixel_charge = abs(charge_end - charge_start)
let pixel_inj_step = inj_start - inj_end
let pixel_q_step = q_start - q_end
echo "pixel_charge_fc = $&pixel_charge"
echo "pixel_inj_step_v = $&pixel_inj_step"
echo "pixel_q_step_v = $&pixel_q_step"
.endc
