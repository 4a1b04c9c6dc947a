* Code bits and code check
* The deck includes benches/parts/design.spice for the pedestal.

* bit sources, 1 kOhm each
vbit0 bit0 0 0
rbit0 bit0 code0 1k
vbit1 bit1 0 0
rbit1 bit1 code1 1k
vbit2 bit2 0 0
rbit2 bit2 code2 1k
vbit3 bit3 0 0
rbit3 bit3 code3 1k
vbit4 bit4 0 0
rbit4 bit4 code4 1k
vbit5 bit5 0 0
rbit5 bit5 code5 1k
vbit6 bit6 0 0
rbit6 bit6 code6 1k
vbit7 bit7 0 0
rbit7 bit7 code7 1k

.control
* set code 0, code 255 and the bench code in turn
let slot = 0
foreach code_now 0 255 $&code_set
  let bit = 0
  while bit < 8
    let level = vdd_level * (floor($code_now / 2^bit) - 2 * floor($code_now / 2^(bit + 1)))
    alter vbit$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let volts = v(code) - v(sense)
  set code_volts$&slot = "$&volts"
  let pedestal_now = 2 * pedestal_units
  if v(hg) > vdd_level / 2
    let pedestal_now = pedestal_units
  end
  set pedestal$&slot = "$&pedestal_now"
  let slot = slot + 1
end

* compare with (code + pedestal) LSB, the LSB taken from code 255
* The pedestal is the same number of high-gain units at either gain and the unit halves at low gain,
* so it counts twice as many LSB with hg low.
let lsb = $code_volts1 / (255 + $pedestal1)
let error_zero = abs($code_volts0 / lsb - $pedestal0)
let error_set = abs($code_volts2 / lsb - (code_set + $pedestal2))
let code_error_lsb = error_zero
if error_set > error_zero
  let code_error_lsb = error_set
end
let code_voltage_mv = 1000 * $code_volts2
let lsb_mv = 1000 * lsb
let code_pedestal_lsb = $pedestal2
echo "code_voltage_mv = $&code_voltage_mv"
echo "code_lsb_mv = $&lsb_mv"
echo "code_pedestal_lsb = $&code_pedestal_lsb"
echo "code_error_lsb = $&code_error_lsb"
if code_error_lsb > 1
  echo "Error: code voltage $&code_voltage_mv mV is $&code_error_lsb LSB from (code + $&code_pedestal_lsb) LSB"
end
.endc
