* Aboline injection-node noise at code 16
.include cells/code_decoder.spice
.include cells/dac_array.spice
.include cells/pixel.spice
.include cells/edge.spice
.include benches/parts/charge_amp.spice
.include benches/parts/design.spice

* edge supply, reference current and gain select
vsupply vdd 0 dc {vdd} ac 1
iref vdd iref 1u
vhigh_gain hg_drive 0 {vdd}
rhigh_gain hg_drive hg 1k
xedge vdd 0 iref hg code0 code1 code2 code3 code4 code5 code6 code7 code sense vbamp edge

* one pixel on the edge rails, inject held by a DC level through 1 kOhm
vinject inject_drive 0 0
rinject inject_drive inject 1k
xpixel vdd 0 0 code sense vbamp inject 0 q pixel
vfrontend frontend 0 {vdd}
vq q q_in 0
xfront q_in out frontend 0 charge_amp

.csparam vdd_level = {vdd}
.csparam code_set = 16
.include benches/parts/code_bits.spice

.control
* solve the noise with SPARSE, since KLU breaks .noise, and reach its operating points by source stepping
* Source stepping leaves 1 pS on every node, nothing against the 50 kOhm load that sets the noise.
option sparse gminsteps=0 srcsteps=1

* integrate the inj noise with the current parked, then steered
* The sweep stops just past 5 MHz, because 20 points a decade from 1 kHz land at 4.47 and 5.01 MHz and a
* stop at 5 MHz would leave the last band out.
set steering = parked
set wr_singlescale
set wr_vecnames
foreach inject_level 0 $&vdd_level
  alter vinject dc = $inject_level
  noise v(xpixel.inj) vsupply dec 20 1k 5.02meg
  let total = onoise_total
  set noise_total_$steering = "$&total"

  * write the spectrum into the run folder, from the plot before the totals
  setplot previous
  wrdata inj_noise_{$steering}.dat onoise_spectrum
  setplot next
  set steering = steered
end

let parked_uv = 1e6 * $noise_total_parked
let steered_uv = 1e6 * $noise_total_steered
let inj_noise_uvrms = sqrt(parked_uv^2 + steered_uv^2)
echo "parked_noise_uvrms = $&parked_uv"
echo "steered_noise_uvrms = $&steered_uv"
echo "inj_noise_uvrms = $&inj_noise_uvrms"

* check that the poly load makes thermal noise
* With the current parked in the dummy only the 50 kOhm load string drives inj, about 64 uVrms. The floor
* is the full-band noise of 25 kOhm, so the kit's low resistor corner passes and a silent resistor does not.
let thermal_floor = 1e6 * sqrt(4 * 1.38e-23 * 273 * 25e3 * 5e6)
if parked_uv < thermal_floor
  echo "Error: parked inj noise $&parked_uv uVrms is under the load's thermal floor $&thermal_floor uVrms"
end
.endc
.end
