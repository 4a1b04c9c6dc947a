Injection node noise at code 16
.include cells/pixel.spice
.include benches/parts/charge_amp.spice
.option sparse

vsupply vdd 0 {vdd}

* Build vbamp from 1 uA
xbias vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbamp 0 1u

* Drive the code line like the DAC at code 16
icode 0 code dc 13u ac 1
xcoderes code 0 0 sky130_fd_pr__res_high_po_1p41 l=8.6

vmask mask 0 0
vinject inject_drive 0 {vdd}
rinject inject_drive inject 1k

xpixel vdd 0 0 code 0 vbamp inject mask q pixel
vammeter q amp_in 0
xamp amp_in amp_out vdd 0 charge_amp

.control
set num_threads=1
op
let code_mv = v(code)*1000
echo "code_voltage_mv = $&code_mv"
if (abs(code_mv - 29.43) > 6)
  echo "Error: code voltage $&code_mv mV far from 29.4 mV"
end

* Integrate with the current steered into the load
noise v(xpixel.inj) icode dec 20 1k 5meg
setplot noise2
let steered = onoise_total
set steered_value = "$&steered"

* Integrate with the current in the dummy
alter vinject dc = 0
noise v(xpixel.inj) icode dec 20 1k 5meg
setplot noise4
let idle = onoise_total
set idle_value = "$&idle"

let steered_uv = $steered_value*1e6
let idle_uv = $idle_value*1e6
echo "steered_noise_uvrms = $&steered_uv"
echo "idle_noise_uvrms = $&idle_uv"
let total = sqrt($steered_value^2 + $idle_value^2)*1e6
echo "inj_noise_uvrms = $&total"

* Check that the poly load makes thermal noise
* With the current in the dummy only the load string drives inj; its 50 kOhm gives about 64 uVrms.
let thermal_floor = sqrt(4*1.38e-23*273*40e3*5e6)*1e6
if (idle_uv < thermal_floor)
  echo "Error: inj noise $&idle_uv uVrms with the dummy steered, under the load's thermal floor $&thermal_floor"
end
.endc
.end
