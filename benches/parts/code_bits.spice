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
* solve with KLU, reaching each point by source stepping
* Newton from zero fails on the row, and gmin stepping then takes about twice the iterations of source
* stepping to the same point.
option klu noopiter gminsteps=0

* solve code 0, code 255 and the bench code, each once and the bench code last
set codes = ( 0 255 $&code_set )
if code_set = 0
  set codes = ( 255 0 )
end
if code_set = 255
  set codes = ( 0 255 )
end
foreach code_now $codes
  let bit = 0
  while bit < 8
    let level = vdd_level * (floor($code_now / 2^bit) - 2 * floor($code_now / 2^(bit + 1)))
    alter vbit$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let volts = v(code) - v(sense)
  let pedestal_now = 2 * pedestal_units
  if v(hg) > vdd_level / 2
    let pedestal_now = pedestal_units
  end
  if $code_now = 0
    set code_volts0 = "$&volts"
    set pedestal0 = "$&pedestal_now"
  end
  if $code_now = 255
    set code_volts1 = "$&volts"
    set pedestal1 = "$&pedestal_now"
  end
  if $code_now = code_set
    set code_volts2 = "$&volts"
    set pedestal2 = "$&pedestal_now"
  end
end

* step gmin in every later operating point
* Source stepping leaves gmin (1 pS) on every node for the rest of the run, which drains each 1 fF charge
* integrator by 0.1% a microsecond, where gmin stepping ends with no shunt. Source stepping is also
* barred there, so that an operating point never falls back on it.
option gminsteps=1 srcsteps=0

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
