Pixel amplifier offset against the pedestal
.include cells/pixel.spice
.include benches/parts/charge_amp.spice
.include cells/code_resistor.spice
.include benches/parts/design.spice

* Supply the pixel at the near end
vsupply vdd 0 {vdd}

* Build vbamp from 1 uA
xbias vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbamp 0 1u

* Drive the code line like the DAC at code 0
* The pedestal current into the code resistor follows the corner as the edge's does.
icode 0 code {pedestal_units * unit_current_design}
xcoderes code 0 code_resistor

vmask mask 0 0
vinject inject_drive 0 0
rinject inject_drive inject 1k

xpixel vdd 0 0 code 0 vbamp inject mask q pixel
vammeter q amp_in 0
xamp amp_in amp_out vdd 0 charge_amp

.csparam zero_current = {pedestal_units * unit_current_design}
.csparam offset_current = {(pedestal_units + 32) * unit_current_design}

.control
set num_threads=1

* Read the pedestal and the pixel at code 0
op
let pedestal_v = v(code)
let zero_deg_v = v(xpixel.src)
set pedestal_value = "$&pedestal_v"
set zero_deg_value = "$&zero_deg_v"

* Read the offset at code 32
* A pixel whose offset is below minus the pedestal is cut off at code 0, so its offset is read where every
* pixel conducts.
alter icode dc = $&offset_current
op
let offset_v = v(xpixel.src) - v(code)
set offset_value = "$&offset_v"

let pedestal_mv = 1000 * $pedestal_value
let zero_deg_mv = 1000 * $zero_deg_value
let offset_mv = 1000 * $offset_value
let offset_over_pedestal = offset_mv / pedestal_mv
echo "pedestal_mv = $&pedestal_mv"
echo "zero_code_degeneration_mv = $&zero_deg_mv"
echo "offset_mv = $&offset_mv"
echo "offset_over_pedestal = $&offset_over_pedestal"
if pedestal_mv < 1
  echo "Error: pedestal of $&pedestal_mv mV, the code line is not driven"
end
.endc
.end
