* Aboline code changes through the code register, far pixel masked
.include benches/parts/row_netlist.spice
.include benches/parts/row_stimulus.spice
.include benches/parts/code_bits.spice
.include benches/parts/code_sequence.spice

* A corner may set solver_reference to 1 for the reference run of the solver settings below.
.param solver_reference = 0
.csparam solver_reference = {solver_reference}

.control
set noaskquit
save v(charge_near) v(charge_far) v(code) v(sense)

* step with KLU and no device bypass, trapezoidal steps damped by xmu 0.45 and trtol at 10
* XSPICE devices cut trtol to 1 unless xtrtol is set. The reference tightens reltol to 1e-4 and keeps
* the plain trapezoidal rule, trtol 1 and the 2 ns step limit. At 1e-5 it stops at the first code step
* with a time step too small.
if solver_reference > 0
  option noinit klu bypass=0 reltol=1e-4
  set step_limit = 2e-9
else
  option noinit klu bypass=0 xmu=0.45
  set xtrtol=10
  set step_limit = 10e-9
end

* keep the code check's LSB and gain, since each analysis starts a plot of its own
let high_gain = 1
if v(hg) < vdd_level / 2
  let high_gain = 0
end
let pedestal_now = (2 - high_gain) * pedestal_units
let lsb_now = lsb
set pedestal_lsb = "$&pedestal_now"
set code_lsb = "$&lsb_now"
set supply = "$&vdd_level"

* mask the far pixel
alter vmask_far dc = $supply

* keep the sequence's edge times as a list, for the same reason
let edges_now = length(sequence_edges)
let final_now = sequence_codes[edges_now - 1]
let stop_now = sequence_end
set clocks = "$&edges_now"
set final_code = "$&final_now"
set sequence_stop = "$&stop_now"
set edge_times = ( )
let index = 0
while index < edges_now
  let edge_now = sequence_edges[index]
  set edge_times = ( $edge_times $&edge_now )
  let index = index + 1
end

* hold inject low through the sequence, then inject once to read the charge LSB
let inject_time = sequence_end + 100n
let run_end = inject_time + 1u
set inject_start = "$&inject_time"
alter @vinject[pulse] = [ 0 $supply $&inject_time 1n 1n 5u 10u ]

* run the register's sequence
tran 0.5n $&run_end 0 $step_limit

* read the LSB from the near pixel's charge at the final code
let inject_before = $inject_start - 10n
let inject_after = $inject_start + 990n
let near_start = 1e30
let near_end = 1e30
let final_code_v = 1e30
let final_sense_v = 1e30
meas tran near_start find v(charge_near) at=$&inject_before
meas tran near_end find v(charge_near) at=$&inject_after
meas tran final_code_v find v(code) at=$&inject_before
meas tran final_sense_v find v(sense) at=$&inject_before
if (near_start = 1e30) | (near_end = 1e30) | (final_code_v = 1e30) | (final_sense_v = 1e30)
  echo "Error: a measure at the final code did not run"
end
let charge_lsb_fc = abs(near_end - near_start) / ($final_code + $pedestal_lsb)

* check the code reached by the sequence
let final_error_lsb = abs((final_code_v - final_sense_v) / $code_lsb - $final_code - $pedestal_lsb)
if final_error_lsb > 1
  echo "Error: code voltage after the sequence is $&final_error_lsb LSB from code $final_code"
end

* integrate the far pixel's charge over every clock period
let step_charge_lsb = 0
let first = 1
foreach edge_time $edge_times $sequence_stop
  let charge_now = 1e30
  meas tran charge_now find v(charge_far) at=$edge_time
  if charge_now = 1e30
    echo "Error: the far charge at $edge_time s was not measured"
  end
  if first = 0
    let step_now = abs(charge_now - charge_before) / charge_lsb_fc
    if step_now > step_charge_lsb
      let step_charge_lsb = step_now
    end
  else
    let charge_start = charge_now
  end
  let charge_before = charge_now
  let first = 0
end
let sequence_charge_lsb = abs(charge_now - charge_start) / charge_lsb_fc
set charge_lsb = "$&charge_lsb_fc"
set step_charge = "$&step_charge_lsb"
set sequence_charge = "$&sequence_charge_lsb"

* jump straight from code 0 to 255 without the register, for comparison
alter @vbit0[pwl] = [ 0 0 200n 0 201n $supply ]
alter @vbit1[pwl] = [ 0 0 200n 0 201n $supply ]
alter @vbit2[pwl] = [ 0 0 200n 0 201n $supply ]
alter @vbit3[pwl] = [ 0 0 200n 0 201n $supply ]
alter @vbit4[pwl] = [ 0 0 200n 0 201n $supply ]
alter @vbit5[pwl] = [ 0 0 200n 0 201n $supply ]
alter @vbit6[pwl] = [ 0 0 200n 0 201n $supply ]
alter @vbit7[pwl] = [ 0 0 200n 0 201n $supply ]
alter @vinject[pulse] = [ 0 0 10u 1n 1n 5u 10u ]
tran 0.5n 1.5u 0 $step_limit
let jump_start = 1e30
let jump_end = 1e30
let jump_near_start = 1e30
let jump_near_end = 1e30
let jump_code_v = 1e30
let jump_sense_v = 1e30
meas tran jump_start find v(charge_far) at=190n
meas tran jump_end find v(charge_far) at=1.49u
meas tran jump_near_start find v(charge_near) at=190n
meas tran jump_near_end find v(charge_near) at=1.49u
meas tran jump_code_v find v(code) at=1.49u
meas tran jump_sense_v find v(sense) at=1.49u
if (jump_start = 1e30) | (jump_end = 1e30) | (jump_near_start = 1e30) | (jump_near_end = 1e30)
  echo "Error: a charge measure of the jump did not run"
end
if (jump_code_v = 1e30) | (jump_sense_v = 1e30)
  echo "Error: a code measure of the jump did not run"
end
let jump_error_lsb = abs((jump_code_v - jump_sense_v) / $code_lsb - 255 - $pedestal_lsb)
if jump_error_lsb > 1
  echo "Error: code voltage after the jump is $&jump_error_lsb LSB from code 255"
end
let jump_charge_lsb = abs(jump_end - jump_start) / $charge_lsb
let jump_step_charge_lsb = jump_charge_lsb / 255
let jump_near_charge_lsb = abs(jump_near_end - jump_near_start) / $charge_lsb

echo "charge_lsb_fc = $charge_lsb"
echo "sequence_clocks = $clocks"
echo "sequence_charge_lsb = $sequence_charge"
echo "step_charge_lsb = $step_charge"
echo "jump_charge_lsb = $&jump_charge_lsb"
echo "jump_step_charge_lsb = $&jump_step_charge_lsb"
echo "jump_near_charge_lsb = $&jump_near_charge_lsb"
.endc
.end
