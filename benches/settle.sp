* Aboline far-pixel settling after code changes through the code register
.include cells/code_decoder.spice
.include cells/dac_array.spice
.include cells/pixel.spice
.include cells/edge.spice
.include benches/parts/charge_amp.spice
.include benches/parts/design.spice
.include benches/parts/far_pixel_netlist.spice
.include benches/parts/settle_sequence.spice

* Edge supply, reference current and gain select
vsupply vdd 0 {vdd}
iref vdd iref 1u
vhigh_gain hg_drive 0 {vdd}
rhigh_gain hg_drive hg 1k

* Edge DAC
xedge vdd 0 iref hg code0 code1 code2 code3 code4 code5 code6 code7 code sense vbamp edge

* Inject drive, 1 kOhm and 1 ns edges, pulses set below
vinject inject_drive 0 0
rinject inject_drive inject 1k

* Mask pin low through 1 kOhm from the pixel's own ground
vmask_far mask_far_drive grow_64 0
rmask_far mask_far_drive mask_far 1k

* Front end behind a 0 V ammeter on q
vfrontend frontend 0 {vdd}
vq_far q_far q_far_in 0
xfront_far q_far_in out_far frontend 0 charge_amp

* Integrate the ammeter current on 1 fF, so 1 V is 1 fC
fcharge_far 0 charge_far vq_far 1
ccharge_far charge_far 0 1f
rcharge_far charge_far 0 1e15

* Charge window, inject pulse and step limit
.csparam vdd_level = {vdd}
.csparam window_before = 10n
.csparam window_after = 190n
.csparam inject_width = 2u
.csparam load_margin = 1u
.csparam hold_inject = 1u
.csparam step_limit = 100n

.control
set num_threads=1
set noaskquit

* Converge three times tighter than the default
* The bench compares two runs, and at the default the pass source at code 64 converges only to about
* 0.08 LSB, which read as up to 0.06 LSB of difference in the 0 to 64 sequence.
option noinit klu reltol=3e-4
save v(charge_far) v(code) v(sense) v(xfar.src) v(grow_64)

* Keep the sequence in the const plot, which every later analysis can read
set sequence_plot = $curplot
setplot const
let starts = {$sequence_plot}.settle_starts
let targets = {$sequence_plot}.settle_targets
let loads = {$sequence_plot}.settle_loads
let injects = {$sequence_plot}.settle_falls + inject_wait
let first_edge = {$sequence_plot}.settle_first_edge
set supply = "$&vdd_level"
set sequences = ( )
let count = 0
while count < length(targets)
  set sequences = ( $sequences $&count )
  let count = count + 1
end

* Trace the pass source once a microsecond after busy falls, up to the inject edge
set trace_steps = ( )
let step = 1
while step * 1u < inject_wait - window_before
  set trace_steps = ( $trace_steps $&step )
  let step = step + 1
end

* Check that each inject pulse ends a margin before the next load
foreach index $sequences
  if $index > 0
    let pulse_end = injects[$index - 1] + inject_width + load_margin
    if pulse_end > loads[$index]
      let late = (pulse_end - loads[$index]) * 1e6
      echo "Error: inject pulse $index ends $&late us after the next load, the sequence's idle is too short"
    end
  end
end

* Inject once in each sequence, the wait after busy falls
set inject_points = ( 0 0 )
foreach index $sequences
  let rise = injects[$index]
  let top = rise + 1n
  let fall = rise + inject_width
  let bottom = fall + 1n
  set inject_points = ( $inject_points $&rise 0 $&top $supply $&fall $supply $&bottom 0 )
end
alter @vinject[pwl] = [ $inject_points ]
let run_end = injects[length(targets) - 1] + window_after + 10n
tran 1n $&run_end 0 $&step_limit
set tran_plot = $curplot

* Read the code LSB from the settled code 255 before the first edge
let full_time = first_edge - window_before
let full_code = -1
let full_sense = 0
meas tran full_code find v(code) at=$&full_time
meas tran full_sense find v(sense) at=$&full_time
meas tran full_ground find v(grow_64) at=$&full_time
if full_code < 0
  echo "Error: the code voltage before the first edge was not measured"
end
let far_ground_full_mv = 1000 * full_ground
echo "far_ground_full_mv = $&far_ground_full_mv"
setplot const
let code_lsb = ({$tran_plot}.full_code - {$tran_plot}.full_sense) / (255 + pedestal_units)
setplot $tran_plot

* Read the charge and the pass source at each inject edge
foreach index $sequences
  let before = injects[$index] - window_before
  let after = injects[$index] + window_after
  let charge_start = -1e9
  let charge_end = -1e9
  let code_now = -1
  let sense_now = 0
  let source_now = -1
  let ground_now = 0
  meas tran charge_start find v(charge_far) at=$&before
  meas tran charge_end find v(charge_far) at=$&after
  meas tran code_now find v(code) at=$&before
  meas tran sense_now find v(sense) at=$&before
  meas tran source_now find v(xfar.src) at=$&before
  meas tran ground_now find v(grow_64) at=$&before
  if (charge_start < -1e8) | (charge_end < -1e8) | (code_now < 0) | (source_now < 0)
    echo "Error: a measure of sequence $index did not run"
  end
  let code_error = abs((code_now - sense_now) / code_lsb - targets[$index] - pedestal_units)
  if code_error > 1
    echo "Error: code voltage at inject edge $index is $&code_error LSB from its target"
  end
  if (targets[$index] <> 0) & (targets[$index] <> 64)
    echo "Error: target of sequence $index is not one of the held codes 0 and 64"
  end
  let charge = charge_end - charge_start
  let source = source_now - ground_now
  setplot const
  let sequence_charge$index = {$tran_plot}.charge
  let sequence_source$index = {$tran_plot}.source
  setplot $tran_plot
  foreach step $trace_steps
    let trace_time = injects[$index] - inject_wait + $step * 1u
    let source_now = -1
    meas tran source_now find v(xfar.src) at=$&trace_time
    meas tran ground_now find v(grow_64) at=$&trace_time
    if source_now < 0
      echo "Error: the pass source of sequence $index was not measured $step us after busy"
    end
    let source = source_now - ground_now
    setplot const
    let trace{$index}_$step = {$tran_plot}.source
    setplot $tran_plot
  end
end

* Hold the same pixel at each target from the start and inject once
foreach held 0 64
  let bit = 0
  while bit < 8
    let level = vdd_level * (floor($held / 2^bit) - 2 * floor($held / 2^(bit + 1)))
    alter vbit$&bit pwl = [ 0 $&level 1u $&level ]
    let bit = bit + 1
  end
  let rise = hold_inject
  let top = rise + 1n
  alter @vinject[pwl] = [ 0 0 $&rise 0 $&top $supply ]
  let hold_end = hold_inject + window_after + 10n
  tran 1n $&hold_end 0 $&step_limit
  set tran_plot = $curplot
  let before = hold_inject - window_before
  let after = hold_inject + window_after
  let charge_start = -1e9
  let charge_end = -1e9
  let code_now = -1
  let sense_now = 0
  let source_now = -1
  let ground_now = 0
  meas tran charge_start find v(charge_far) at=$&before
  meas tran charge_end find v(charge_far) at=$&after
  meas tran code_now find v(code) at=$&before
  meas tran sense_now find v(sense) at=$&before
  meas tran source_now find v(xfar.src) at=$&before
  meas tran ground_now find v(grow_64) at=$&before
  if (charge_start < -1e8) | (charge_end < -1e8) | (code_now < 0) | (source_now < 0)
    echo "Error: a measure of the pixel held at code $held did not run"
  end
  let code_error = abs((code_now - sense_now) / code_lsb - $held - pedestal_units)
  if code_error > 1
    echo "Error: code voltage held at code $held is $&code_error LSB from it"
  end
  let charge = charge_end - charge_start
  let source = source_now - ground_now
  setplot const
  let held_charge$held = {$tran_plot}.charge
  let held_source$held = {$tran_plot}.source
  let held_ground$held = {$tran_plot}.ground_now
  setplot $tran_plot
end

* Compare each sequence with the pixel held at its target, in LSB of the pixel's own charge
setplot const
let charge_lsb = (held_charge64 - held_charge0) / 64
if abs(charge_lsb) < 1e-4
  echo "Error: the pixel's charge barely changes from code 0 to code 64"
end
let charge_lsb_ac = abs(charge_lsb) * 1000
let far_ground_zero_mv = 1000 * held_ground0
echo "far_ground_zero_mv = $&far_ground_zero_mv"
let wait_us = inject_wait * 1e6
echo "settle_wait_us = $&wait_us"
echo "charge_lsb_ac = $&charge_lsb_ac"
let worst = 0
foreach index $sequences
  let start_now = starts[$index]
  let target_now = targets[$index]
  set start_code = "$&start_now"
  set target_code = "$&target_now"
  let error_lsb = (sequence_charge$index - held_charge$target_code) / charge_lsb
  let lag_lsb = (sequence_source$index - held_source$target_code) / code_lsb
  echo "sequence $start_code to $target_code: charge $&error_lsb LSB from the held pixel, pass source $&lag_lsb LSB at the edge"
  set trace_text = ""
  foreach step $trace_steps
    let trace_lsb = (trace{$index}_$step - held_source$target_code) / code_lsb
    set trace_text = "$trace_text $&trace_lsb"
  end
  echo "sequence $start_code to $target_code: pass source in LSB at 1 us steps after busy:$trace_text"
  echo "settle_{$start_code}_to_{$target_code}_lsb = $&error_lsb"
  if abs(error_lsb) > worst
    let worst = abs(error_lsb)
  end
end
echo "settle_error_lsb = $&worst"
.endc
.end
