* Aboline far-pixel INL over all 256 codes
.include benches/parts/row_netlist.spice
.include benches/parts/row_stimulus.spice

* code bits derived from one swept index, 1 kOhm each
vindex index 0 0
bbit0 bit0 0 v = {vdd} * (floor((v(index) + 0.25) / 1) - 2 * floor((v(index) + 0.25) / 2))
rbit0 bit0 code0 1k
bbit1 bit1 0 v = {vdd} * (floor((v(index) + 0.25) / 2) - 2 * floor((v(index) + 0.25) / 4))
rbit1 bit1 code1 1k
bbit2 bit2 0 v = {vdd} * (floor((v(index) + 0.25) / 4) - 2 * floor((v(index) + 0.25) / 8))
rbit2 bit2 code2 1k
bbit3 bit3 0 v = {vdd} * (floor((v(index) + 0.25) / 8) - 2 * floor((v(index) + 0.25) / 16))
rbit3 bit3 code3 1k
bbit4 bit4 0 v = {vdd} * (floor((v(index) + 0.25) / 16) - 2 * floor((v(index) + 0.25) / 32))
rbit4 bit4 code4 1k
bbit5 bit5 0 v = {vdd} * (floor((v(index) + 0.25) / 32) - 2 * floor((v(index) + 0.25) / 64))
rbit5 bit5 code5 1k
bbit6 bit6 0 v = {vdd} * (floor((v(index) + 0.25) / 64) - 2 * floor((v(index) + 0.25) / 128))
rbit6 bit6 code6 1k
bbit7 bit7 0 v = {vdd} * (floor((v(index) + 0.25) / 128) - 2 * floor((v(index) + 0.25) / 256))
rbit7 bit7 code7 1k

.control
save v(index) v(code) v(sense) v(xfar.src) v(grow_64)

* sweep every code in one DC run
dc vindex 0 255 1
let codes = v(index)
let code_volts = v(code) - v(sense)
let far_volts = v(xfar.src) - v(grow_64)

* check the code voltage at code 0 against code 255
let lsb = code_volts[255] / 265
let code_error_lsb = abs(code_volts[0] / lsb - 10)
let code_voltage_mv = 1000 * code_volts[255]
echo "code_voltage_mv = $&code_voltage_mv"
echo "code_error_lsb = $&code_error_lsb"
if code_error_lsb > 1
  echo "Error: code voltage at code 0 is $&code_error_lsb LSB from 10 LSB"
end

* fit the far pixel's degeneration voltage with a straight line
let code_mean = mean(codes)
let far_mean = mean(far_volts)
let slope = mean((codes - code_mean) * (far_volts - far_mean)) / mean((codes - code_mean) * (codes - code_mean))
let residual = (far_volts - far_mean - slope * (codes - code_mean)) / slope
let far_inl_lsb = vecmax(abs(residual))
let far_lsb_mv = 1000 * slope
echo "far_lsb_mv = $&far_lsb_mv"
echo "far_inl_lsb = $&far_inl_lsb"
if slope <= 0
  echo "Error: the far pixel's current does not rise with the code"
end
.endc
.end
