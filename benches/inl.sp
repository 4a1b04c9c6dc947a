* Aboline far-pixel INL over all 256 codes
.include benches/parts/row_inl_netlist.spice
.include benches/parts/row_stimulus.spice

* solver settings, the bench's own or the reference's
* A corner may set solver_reference to 1 for the reference run of a sample (make inl-reference).
.param solver_reference = 0
.param max_step = {solver_reference > 0 ? 1u : 2u}
.csparam solver_reference = {solver_reference}

* code staircase, one code every 5 us, 1 kOhm and 1 ns edges
* Each bit is a pulse train, so code k holds from 20 us + (k - 0.5) x 5 us for 5 us.
* Code 0 holds for 22.5 us, because the operating point that starts the run can come out unsettled
* after gmin stepping, and the row then needs more than a code's dwell to reach its state.
vbit0 bit0 0 pulse(0 {vdd} 2.25e-05 1n 1n 4.999e-06 1e-05)
rbit0 bit0 code0 1k
vbit1 bit1 0 pulse(0 {vdd} 2.75e-05 1n 1n 9.999e-06 2e-05)
rbit1 bit1 code1 1k
vbit2 bit2 0 pulse(0 {vdd} 3.75e-05 1n 1n 1.9999e-05 4e-05)
rbit2 bit2 code2 1k
vbit3 bit3 0 pulse(0 {vdd} 5.75e-05 1n 1n 3.9999e-05 8e-05)
rbit3 bit3 code3 1k
vbit4 bit4 0 pulse(0 {vdd} 9.75e-05 1n 1n 7.9999e-05 0.00016)
rbit4 bit4 code4 1k
vbit5 bit5 0 pulse(0 {vdd} 0.0001775 1n 1n 0.000159999 0.00032)
rbit5 bit5 code5 1k
vbit6 bit6 0 pulse(0 {vdd} 0.0003375 1n 1n 0.000319999 0.00064)
rbit6 bit6 code6 1k
vbit7 bit7 0 pulse(0 {vdd} 0.0006575 1n 1n 0.000639999 0.00128)
rbit7 bit7 code7 1k

* one transient over every code
* The control section starts this card with run, because a tran command there builds a job of its own
* that drops the minbreak option.
.tran 10n 1.2975m 0 {max_step}

.control
option noinit
save v(code) v(sense) v(xfar.src) v(grow_64) v(hg)

* hold inject low and step through every code in one transient
* Under the sign-off's HSPICE mode a .dc sweep restarts the operating-point search at every point,
* about 6 s a point on this row, so the codes are stepped in time instead.
alter @vinject[pulse] = [ 0 0 1 1n 1n 1 2 ]

* let the decoder's input bridge take each bit edge in one Newton iteration
* XSPICE limits a code model's analog input to a change of 0.1 V or 25% an iteration, so every bit
* edge cost the whole row about ten iterations. The bits come through 1 kOhm from ideal sources and
* feed nothing back, so lifting the limit changes no converged value.
option convstep=1e3 convabsstep=1e3

* choose the solver settings
* Device bypass stays off, because a bypassed device keeps its last current to within reltol, about
* 0.27 LSB of the far pixel's 265. The bench merges the decoder's breakpoints within 2 ns (minbreak),
* so one step spans each code change, damps the trapezoidal ringing of that step (xmu 0.45) and sets
* trtol to 50, where XSPICE devices would cut it to 1 (xtrtol). Below 50 the doubled step after every
* code change failed its truncation check and was taken again. The reference keeps every breakpoint,
* the plain trapezoidal rule and a 1 us step limit, at reltol 1e-5.
if solver_reference > 0
  option klu bypass=0 reltol=1e-5
else
  option klu bypass=0 minbreak=2n xmu=0.45
  set xtrtol=50
end

* run, and run once more with trtol 7 if a code arrived late
* A time point that lands within minbreak before a code's step drops that step's breakpoint, and the
* decoder then sees the new code only at the next time point, up to 2 us late. Rare as this is, the
* run is checked, and a tighter trtol moves every time point.
repeat 2
  run

  * sample each code 10 ns before the end of its step
  * The far pixel settles with a time constant near 1 us, so each code is read as late as it holds.
  * The end of the step is a time point (a corner of the bits' pulses), so the sample rests almost
  * wholly on it. The offset keeps code 255's sample inside the run, and is 10 ns because $& passes
  * the time with six digits.
  * A failed measure keeps its last value, so each one starts from -1e9 and is checked.
  let far_volts = vector(256)
  let code_volts = vector(256)
  let code_line = vector(256)
  let index = 0
  while index < 256
    let sample_time = index * 5u + 22.5u - 10n
    let far_now = -1e9
    let ground_now = -1e9
    let code_now = -1e9
    let sense_now = -1e9
    meas tran far_now find v(xfar.src) at=$&sample_time
    meas tran ground_now find v(grow_64) at=$&sample_time
    meas tran code_now find v(code) at=$&sample_time
    meas tran sense_now find v(sense) at=$&sample_time
    if (far_now < -1e8) | (ground_now < -1e8) | (code_now < -1e8) | (sense_now < -1e8)
      echo "Error: code $&index was not read at $&sample_time s"
    end
    let far_volts[index] = far_now - ground_now
    let code_volts[index] = code_now - sense_now
    let code_line[index] = code_now
    let index = index + 1
  end

  * check that the code line took every code within 0.5 us of its step
  let late_codes = 0
  let index = 1
  while index < 256
    let check_time = index * 5u + 18u
    let code_soon = -1e9
    meas tran code_soon find v(code) at=$&check_time
    if code_soon < -1e8
      echo "Error: the arrival of code $&index was not read at $&check_time s"
    end
    let arrival = (code_soon - code_line[index - 1]) / (code_line[index] - code_line[index - 1])
    if arrival < 0.5
      let late_codes = late_codes + 1
    end
    let index = index + 1
  end
  if late_codes = 0
    break
  end
  echo "inl: $&late_codes codes arrived more than 0.5 us late, so the run is repeated with trtol 7"
  if solver_reference = 0
    set xtrtol=7
  end
end
if late_codes > 0
  echo "Error: $&late_codes codes arrived more than 0.5 us after their steps"
end
let codes = vector(256)

* check the code voltage at codes 0 and 255 against (code + pedestal) LSB
* The pedestal counts twice as many LSB with hg low, where the unit current halves.
let gain_zero = -1e9
let gain_full = -1e9
meas tran gain_zero find v(hg) at=22.25u
meas tran gain_full find v(hg) at=1.29725m
if (gain_zero < -1e8) | (gain_full < -1e8)
  echo "Error: the gain select was not read at code 0 or code 255"
end
let pedestal_zero = 2 * pedestal_units
if gain_zero > vdd_level / 2
  let pedestal_zero = pedestal_units
end
let pedestal_full = 2 * pedestal_units
if gain_full > vdd_level / 2
  let pedestal_full = pedestal_units
end
let lsb = code_volts[255] / (255 + pedestal_full)
let code_error_lsb = abs(code_volts[0] / lsb - pedestal_zero)
let code_voltage_mv = 1000 * code_volts[255]
let code_pedestal_lsb = pedestal_full
echo "code_voltage_mv = $&code_voltage_mv"
echo "code_pedestal_lsb = $&code_pedestal_lsb"
echo "code_error_lsb = $&code_error_lsb"
if code_error_lsb > 1
  echo "Error: code voltage at code 0 is $&code_error_lsb LSB from $&pedestal_zero LSB"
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

* take the DNL of every code step against the same fit
let far_steps = far_volts[1,255] - far_volts[0,254]
let far_dnl = far_steps / slope - 1
let far_dnl_rms_lsb = sqrt(mean(far_dnl * far_dnl))
let far_dnl_worst_lsb = vecmax(abs(far_dnl))
echo "far_dnl_rms_lsb = $&far_dnl_rms_lsb"
echo "far_dnl_worst_lsb = $&far_dnl_worst_lsb"

* write every code's voltages into the run folder
* The code vectors are shorter than the time scale, so they are given their own scale before wrdata.
setscale codes
set wr_singlescale
set wr_vecnames
wrdata inl_codes.dat far_volts code_volts
.endc
.end
