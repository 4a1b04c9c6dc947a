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

* Charge window and inject pulse
.csparam vdd_level = {vdd}
.csparam window_before = 10n
.csparam window_after = 190n
.csparam inject_width = 2u
.csparam load_margin = 1u
.csparam hold_inject = 1u

* Solver settings, the bench's own or the reference's
* A copy of the run deck may set solver_reference to 1 for the reference run of a sample.
.param solver_reference = 0
.param max_step = {solver_reference > 0 ? 100n : 500n}
.csparam solver_reference = {solver_reference}

* Check of the read at code 64 against the pixel held there from the operating point, outside CI
.param held_check = 0
.csparam held_check = {held_check}

* One transient through both sequences, up to the last read
* The control section starts this card with run, because a tran command there builds a job of its own
* that drops the minbreak option.
.tran 1n {settle_last_fall + inject_wait + 200n} 0 {max_step}

.control
set num_threads=1
set noaskquit
option noinit
save v(charge_far) v(code) v(sense) v(xfar.src) v(grow_64)

* Keep the sequence in the const plot, which every later analysis can read
set sequence_plot = $curplot
setplot const
let starts = {$sequence_plot}.settle_starts
let targets = {$sequence_plot}.settle_targets
let loads = {$sequence_plot}.settle_loads
let falls = {$sequence_plot}.settle_falls
let injects = falls + inject_wait
set supply = "$&vdd_level"

* Check that the sequence goes up from code 0 to 64 and back
if (length(targets) <> 2) | (starts[0] <> 0)
  echo "Error: the settling sequence does not start at code 0 with two targets"
else
  if (targets[0] <> 64) | (targets[1] <> 0)
    echo "Error: the settling sequence does not go to code 64 and back to 0"
  end
end

* Read four inject edges: the pixel held at 0 from the operating point, 0 to 64, the pixel held at 64, 64 to 0
* The pixel held at 64 is read twice the wait after busy falls, after the 0 to 64 read.
let reads = vector(4)
let reads[0] = hold_inject
let reads[1] = injects[0]
let reads[2] = falls[0] + 2 * inject_wait
let reads[3] = injects[1]
let read_codes = vector(4)
let read_codes[0] = 0
let read_codes[1] = 64
let read_codes[2] = 64
let read_codes[3] = 0

* Check that each inject pulse ends a margin before the next load or read
let next_events = vector(3)
let next_events[0] = loads[0]
let next_events[1] = reads[2]
let next_events[2] = loads[1]
foreach index 0 1 2
  let pulse_end = reads[$index] + inject_width + load_margin
  if pulse_end > next_events[$index]
    let late = (pulse_end - next_events[$index]) * 1e6
    echo "Error: inject pulse $index ends $&late us after the next load or read"
  end
end

* Trace the pass source once a microsecond after busy falls, up to the inject edge
set trace_steps = ( )
let step = 1
while step * 1u < inject_wait - window_before
  set trace_steps = ( $trace_steps $&step )
  let step = step + 1
end

* Inject once at each read
* Corners at the same level put time points at both ends of the charge window and keep the steps inside
* it short. Without them the charge of a read after a long hold differed by 0.2 LSB from the same pixel
* read just after the operating point.
set window_corners = ( 10n 30n 70n 130n )
set inject_points = ( 0 0 )
foreach index 0 1 2 3
  let start = reads[$index] - window_before
  let rise = reads[$index]
  let top = rise + 1n
  set inject_points = ( $inject_points $&start 0 $&rise 0 $&top $supply )
  foreach offset $window_corners
    let corner = rise + $offset
    set inject_points = ( $inject_points $&corner $supply )
  end
  let corner = rise + window_after
  let fall = rise + inject_width
  let bottom = fall + 1n
  set inject_points = ( $inject_points $&corner $supply $&fall $supply $&bottom 0 )
end
alter @vinject[pwl] = [ $inject_points ]

* Choose the solver settings
* Device bypass stays off, because a bypassed device keeps its last current to within reltol. The bench
* merges the decoder's breakpoints within 2 ns (minbreak), damps the trapezoidal ringing of the steps
* across them (xmu 0.45) and sets trtol to 5, where XSPICE devices would cut it to 1 (xtrtol). A trtol of
* 10 read the 0 to 64 charge 0.02 LSB off. The reference keeps every breakpoint, the plain trapezoidal
* rule and a 100 ns step limit, at reltol 1e-5.
if solver_reference > 0
  option klu bypass=0 reltol=1e-5
else
  option klu bypass=0 minbreak=2n xmu=0.45
  set xtrtol=5
end
run
set tran_plot = $curplot
let time_points = length(time)
echo "time_points = $&time_points"

* Check that a time point sits on each inject edge
* ngspice drops a breakpoint when a time point lands within minbreak before it, and a charge window
* entered with a long step reads wrong. A load's first code step may be dropped the same way, which only
* delays the ramp by one clock.
foreach index 0 1 2 3
  let nearest = vecmin(abs(time - reads[$index]))
  if nearest > 0.1n
    let missed = reads[$index] * 1e6
    echo "Error: no time point within 0.1 ns of inject edge $index at $&missed us"
  end
end

* Read the charge and the pass source at each inject edge
foreach index 0 1 2 3
  let before = reads[$index] - window_before
  let after = reads[$index] + window_after
  let charge_start = -1e9
  let charge_end = -1e9
  let code_now = -1
  let sense_now = 0
  let source_now = -1
  let ground_now = -1
  meas tran charge_start find v(charge_far) at=$&before
  meas tran charge_end find v(charge_far) at=$&after
  meas tran code_now find v(code) at=$&before
  meas tran sense_now find v(sense) at=$&before
  meas tran source_now find v(xfar.src) at=$&before
  meas tran ground_now find v(grow_64) at=$&before
  if (charge_start < -1e8) | (charge_end < -1e8) | (code_now < 0) | (source_now < 0) | (ground_now < 0)
    echo "Error: a measure at inject edge $index did not run"
  end
  let charge = charge_end - charge_start
  let source = source_now - ground_now
  let code_volts = code_now - sense_now
  setplot const
  let read_charge$index = {$tran_plot}.charge
  let read_source$index = {$tran_plot}.source
  let read_ground$index = {$tran_plot}.ground_now
  let read_code$index = {$tran_plot}.code_volts
  setplot $tran_plot
end

* Trace the pass source after each busy fall
foreach index 0 1
  foreach step $trace_steps
    let trace_time = falls[$index] + $step * 1u
    let source_now = -1
    let ground_now = -1
    meas tran source_now find v(xfar.src) at=$&trace_time
    meas tran ground_now find v(grow_64) at=$&trace_time
    if (source_now < 0) | (ground_now < 0)
      echo "Error: the pass source of sequence $index was not measured $step us after busy"
    end
    let source = source_now - ground_now
    setplot const
    let trace{$index}_$step = {$tran_plot}.source
    setplot $tran_plot
  end
end

* Check each code voltage against (code + pedestal) LSB, the LSB taken from the pixel held at 64
setplot const
let code_lsb = read_code2 / (64 + pedestal_units)
foreach index 0 1 2 3
  let code_error = abs(read_code$index / code_lsb - read_codes[$index] - pedestal_units)
  if code_error > 1
    echo "Error: code voltage at inject edge $index is $&code_error LSB from its target"
  end
end

* Compare each sequence with the pixel held at its target, in LSB of the pixel's own charge
let charge_lsb = (read_charge2 - read_charge0) / 64
if abs(charge_lsb) < 1e-4
  echo "Error: the pixel's charge barely changes from code 0 to code 64"
end
let charge_lsb_ac = abs(charge_lsb) * 1000
let far_ground_zero_mv = 1000 * read_ground0
let far_ground_64_mv = 1000 * read_ground2
let wait_us = inject_wait * 1e6
echo "far_ground_zero_mv = $&far_ground_zero_mv"
echo "far_ground_64_mv = $&far_ground_64_mv"
echo "settle_wait_us = $&wait_us"
echo "charge_lsb_ac = $&charge_lsb_ac"
let worst = 0
foreach index 0 1
  let start_now = starts[$index]
  let target_now = targets[$index]
  set start_code = "$&start_now"
  set target_code = "$&target_now"
  if $index = 0
    let error_lsb = (read_charge1 - read_charge2) / charge_lsb
    let lag_lsb = (read_source1 - read_source2) / code_lsb
    let held_source = read_source2
  else
    let error_lsb = (read_charge3 - read_charge0) / charge_lsb
    let lag_lsb = (read_source3 - read_source0) / code_lsb
    let held_source = read_source0
  end
  echo "sequence $start_code to $target_code: charge $&error_lsb LSB from the held pixel, pass source $&lag_lsb LSB at the edge"
  set trace_text = ""
  foreach step $trace_steps
    let trace_lsb = (trace{$index}_$step - held_source) / code_lsb
    set trace_text = "$trace_text $&trace_lsb"
  end
  echo "sequence $start_code to $target_code: pass source in LSB at 1 us steps after busy:$trace_text"
  echo "settle_{$start_code}_to_{$target_code}_lsb = $&error_lsb"
  if abs(error_lsb) > worst
    let worst = abs(error_lsb)
  end
end
echo "settle_error_lsb = $&worst"

* Hold the same pixel at code 64 from the operating point and inject once
if held_check > 0
  foreach bit 0 1 2 3 4 5 6 7
    let level = 0
    if $bit = 6
      let level = vdd_level
    end
    alter vbit$bit pwl = [ 0 $&level 1u $&level ]
  end
  let start = hold_inject - window_before
  let rise = hold_inject
  let top = rise + 1n
  set inject_points = ( 0 0 $&start 0 $&rise 0 $&top $supply )
  foreach offset $window_corners
    let corner = rise + $offset
    set inject_points = ( $inject_points $&corner $supply )
  end
  let corner = rise + window_after
  let fall = rise + inject_width
  let bottom = fall + 1n
  set inject_points = ( $inject_points $&corner $supply $&fall $supply $&bottom 0 )
  alter @vinject[pwl] = [ $inject_points ]
  run
  set held_plot = $curplot
  let before = hold_inject - window_before
  let after = hold_inject + window_after
  let charge_start = -1e9
  let charge_end = -1e9
  let source_now = -1
  let ground_now = -1
  meas tran charge_start find v(charge_far) at=$&before
  meas tran charge_end find v(charge_far) at=$&after
  meas tran source_now find v(xfar.src) at=$&before
  meas tran ground_now find v(grow_64) at=$&before
  if (charge_start < -1e8) | (charge_end < -1e8) | (source_now < 0) | (ground_now < 0)
    echo "Error: a measure of the pixel held at code 64 did not run"
  end
  let charge = charge_end - charge_start
  let source = source_now - ground_now
  setplot const
  let held_charge_lsb = ({$held_plot}.charge - read_charge2) / charge_lsb
  let held_source_lsb = ({$held_plot}.source - read_source2) / code_lsb
  echo "held_check_charge_lsb = $&held_charge_lsb"
  echo "held_check_source_lsb = $&held_source_lsb"
end
.endc
.end
