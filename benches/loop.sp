Pixel loop stability at the near and far ends of the row
.include benches/parts/charge_amp.spice
.include cells/code_resistor.spice
.include benches/parts/design.spice

* Supply the pixel through the row drop, set for each case below
vsupply vdd 0 {vdd}
vlocal vdd pixel_vdd 0
vground pixel_ground 0 0

* Build vbamp from 1 uA at the edge
xbias vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbamp 0 1u

* Drive the code line like the DAC
icode 0 code {code_steps * unit_current_design}
xcoderes code 0 code_resistor

vmask mask 0 0
vinject inject_drive 0 0
rinject inject_drive inject 1k

* Open the pixel at pair A's src input
* The bench's copy of the pixel brings out its src net and the amplifier input split off it as two more
* ports. A 0 V series source injects the test signal; the input is a MOS gate, so its impedance dwarfs the
* source node's.
xpixel pixel_vdd pixel_ground pixel_ground code 0 vbamp inject mask q src dda_src pixel_open
vtest dda_src src dc 0 ac 1

vammeter q amp_in 0
xamp amp_in amp_out vdd 0 charge_amp

.control
set num_threads=1
op
let high = v(vdd)
set inject_high = "$&high"
set worst_margin = 1000
set worst_unity = 0
set worst_case = "none"

* Step the near and far pixel through three codes and both steering states
* The near pixel sits at full bias with no drop. The far pixel takes the drop of its code on both rails.
foreach far 0 1
  if $far = 0
    set position = "near"
  else
    set position = "far"
  end
  foreach code 0 16 255
    let current = ($code + pedestal_units)*unit_current_design
    let drop = $far*(far_drop_zero + (far_drop_full - far_drop_zero)*$code/255)
    alter icode dc = $&current
    alter vlocal dc = $&drop
    alter vground dc = $&drop
    foreach level 0 $inject_high
      alter vinject dc = $level
      op
      let code_mv = v(code)*1000
      let inj_dc = v(xpixel.inj)
      set code_value = "$&code_mv"
      set inj_value = "$&inj_dc"
      ac dec 40 100 1g
      let gain = -v(src)/v(dda_src)
      let gain_db = db(gain)
      let phase = 180/pi*cph(gain)
      let unity = -1
      meas ac unity when gain_db=0 fall=1
      if (unity < 0)
        echo "Error: no unity crossing for the $position pixel at code $code, inject $level"
      end
      meas ac phase_unity find phase at=unity
      let margin = 180 + phase_unity
      let unity_khz = unity/1000
      echo "case $position code $code, code voltage $code_value mV, inject $level, inj $inj_value V: $&margin deg at $&unity_khz kHz"
      if (margin < $worst_margin)
        set worst_margin = "$&margin"
        set worst_unity = "$&unity_khz"
        set worst_case = "$position pixel, code $code, inject $level"
      end
    end
  end
end
echo "worst case: $worst_case"
echo "phase_margin_deg = $worst_margin"
echo "unity_gain_khz = $worst_unity"
.endc
.end
