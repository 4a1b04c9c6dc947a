DAC operating points

.include "cells/dac_array.spice"
.include benches/parts/design.spice

* Supply, bench reference current and gain select
vdd vdd 0 {vdd}
iref vdd iref dc 1u
vhg hg 0 {vdd}

* Reference with its pedestal into the code node
xreference vdd 0 iref hg vbp vbc vbamp pedestal reference
vpedestal pedestal code 0

* Thermometer groups: cell 0, cells 1-15, 16-127, 128-253, 254
von0 on0 0 0
von1 on1 0 0
von2 on2 0 0
von3 on3 0 0
von4 on4 0 0
vonn0 on_n0 0 {vdd}
vonn1 on_n1 0 {vdd}
vonn2 on_n2 0 {vdd}
vonn3 on_n3 0 {vdd}
vonn4 on_n4 0 {vdd}

* Array into the code resistor, sense tied to ground
xarray vdd vbp vbc on0 on1 on1 on1 on1 on1 on1 on1 on1 on1 on1 on1 on1 on1 on1 on1 on2 on2 on2 on2
+ on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2
+ on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2
+ on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2
+ on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2
+ on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on2 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3
+ on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3
+ on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3
+ on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3
+ on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3
+ on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on3 on4 on_n0 on_n1 on_n1
+ on_n1 on_n1 on_n1 on_n1 on_n1 on_n1 on_n1 on_n1 on_n1 on_n1 on_n1 on_n1 on_n1 on_n2 on_n2 on_n2
+ on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2
+ on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2
+ on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2
+ on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2
+ on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2
+ on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2
+ on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n2 on_n3 on_n3 on_n3
+ on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3
+ on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3
+ on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3
+ on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3
+ on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3
+ on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3
+ on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3
+ on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n3 on_n4 array 0 dac_array
varray array code 0
xcode code sense code_resistor
vsense sense 0 0

.control
set noaskquit
set numdgt = 12

* Solve with KLU, about half the time of SPARSE on the 255 cells
option klu

* Read the supply at code 0
op
let supply_now = v(vdd)
set supply = "$&supply_now"
let result = 1e3 * (v(code) - v(sense))
set voltage_0 = "$&result"
let result = v(hg)
set gain_0 = "$&result"
let result = 1e6 * i(varray)
set array_0 = "$&result"
let result = 1e6 * i(vpedestal)
set pedestal_hg = "$&result"
let result = 1e6 * @m.xreference.xamp.msky130_fd_pr__pfet_01v8_lvt[id]
set amp = "$&result"

* Step the thermometer code
alter von0 dc = $supply
alter vonn0 dc = 0
op
let result = 1e3 * (v(code) - v(sense))
set voltage_1 = "$&result"
let result = v(hg)
set gain_1 = "$&result"

alter von1 dc = $supply
alter vonn1 dc = 0
op
let result = 1e3 * (v(code) - v(sense))
set voltage_16 = "$&result"
let result = v(hg)
set gain_16 = "$&result"

alter von2 dc = $supply
alter vonn2 dc = 0
op
let result = 1e3 * (v(code) - v(sense))
set voltage_128 = "$&result"
let result = v(hg)
set gain_128 = "$&result"

alter von3 dc = $supply
alter vonn3 dc = 0
op
let result = 1e3 * (v(code) - v(sense))
set voltage_254 = "$&result"
let result = v(hg)
set gain_254 = "$&result"

alter von4 dc = $supply
alter vonn4 dc = 0
op
let result = 1e3 * (v(code) - v(sense))
set voltage_255 = "$&result"
let result = v(hg)
set gain_255 = "$&result"
let result = 1e6 * i(varray)
set array_255 = "$&result"
let result = floor(1e9 * i(varray))
set array_255_coarse = "$&result"
let result = 1e3 * (1e9 * i(varray) - floor(1e9 * i(varray)))
set array_255_fine = "$&result"

* Read headroom at full scale
let result = 1e3 * (abs(@m.xarray.xcell_15_14.xsource.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarray.xcell_15_14.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
set margin_cell_source = "$&result"
let result = 1e3 * (abs(@m.xarray.xcell_15_14.xcascode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarray.xcell_15_14.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
set margin_cell_cascode = "$&result"
let result = 1e3 * (abs(@m.xarray.xcell_15_14.xout.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarray.xcell_15_14.xout.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
set margin_cell_switch = "$&result"
let result = 1e3 * (abs(@m.xreference.xpedestal0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreference.xpedestal0.msky130_fd_pr__pfet_01v8[vdsat]))
set margin_pedestal_source = "$&result"
let result = 1e3 * (abs(@m.xreference.xpedestal_cascode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreference.xpedestal_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
set margin_pedestal_cascode = "$&result"
let result = 1e3 * (@m.xreference.xsink_main.msky130_fd_pr__nfet_01v8[vds] - @m.xreference.xsink_main.msky130_fd_pr__nfet_01v8[vdsat])
set margin_sink_main = "$&result"
let result = 1e3 * (@m.xreference.xsink_cascode.msky130_fd_pr__nfet_01v8[vds] - @m.xreference.xsink_cascode.msky130_fd_pr__nfet_01v8[vdsat])
set margin_sink_cascode = "$&result"
let result = 1e3 * (@m.xreference.xsink_amp.msky130_fd_pr__nfet_01v8[vds] - @m.xreference.xsink_amp.msky130_fd_pr__nfet_01v8[vdsat])
set margin_sink_amp = "$&result"

* Pull the array output 50 mV down to read its output resistance
* Keep nA steps in two parts, since an echoed value holds only six digits.
alter varray dc = -0.05
op
let result = floor(1e9 * i(varray))
set array_raised_coarse = "$&result"
let result = 1e3 * (1e9 * i(varray) - floor(1e9 * i(varray)))
set array_raised_fine = "$&result"
alter varray dc = 0

* Switch to low gain at full scale, then step the code up from zero
alter vhg dc = 0
op
let result = 1e6 * i(varray)
set array_255_lg = "$&result"
let result = 1e6 * i(vpedestal)
set pedestal_lg = "$&result"
let result = 1e3 * (v(code) - v(sense))
set voltage_255_lg = "$&result"
let result = v(hg)
set gain_255_lg = "$&result"
alter von0 dc = 0
alter von1 dc = 0
alter von2 dc = 0
alter von3 dc = 0
alter von4 dc = 0
alter vonn0 dc = $supply
alter vonn1 dc = $supply
alter vonn2 dc = $supply
alter vonn3 dc = $supply
alter vonn4 dc = $supply
op
let result = 1e6 * i(varray)
set array_0_lg = "$&result"
let result = 1e3 * (v(code) - v(sense))
set voltage_0_lg = "$&result"
let result = v(hg)
set gain_0_lg = "$&result"

alter von0 dc = $supply
alter vonn0 dc = 0
op
let result = 1e3 * (v(code) - v(sense))
set voltage_1_lg = "$&result"
let result = v(hg)
set gain_1_lg = "$&result"

alter von1 dc = $supply
alter vonn1 dc = 0
op
let result = 1e3 * (v(code) - v(sense))
set voltage_16_lg = "$&result"
let result = v(hg)
set gain_16_lg = "$&result"

alter von2 dc = $supply
alter vonn2 dc = 0
op
let result = 1e3 * (v(code) - v(sense))
set voltage_128_lg = "$&result"
let result = v(hg)
set gain_128_lg = "$&result"

alter von3 dc = $supply
alter vonn3 dc = 0
op
let result = 1e3 * (v(code) - v(sense))
set voltage_254_lg = "$&result"
let result = v(hg)
set gain_254_lg = "$&result"

* Work out the figures
let code_voltage_0_mv = $voltage_0
let code_voltage_255_mv = $voltage_255
let lsb_mv = (code_voltage_255_mv - code_voltage_0_mv) / 255
let codes = vector(6)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 16
let codes[3] = 128
let codes[4] = 254
let codes[5] = 255

* Compare each gain with (code + pedestal) LSB, the LSB taken from code 255
* The pedestal is the same number of high-gain units at either gain and the unit halves at low gain,
* so it counts twice as many LSB with hg low. Each point takes its pedestal from its own hg.
let voltages = vector(6)
let voltages[0] = $voltage_0
let voltages[1] = $voltage_1
let voltages[2] = $voltage_16
let voltages[3] = $voltage_128
let voltages[4] = $voltage_254
let voltages[5] = $voltage_255
let gains = vector(6)
let gains[0] = $gain_0
let gains[1] = $gain_1
let gains[2] = $gain_16
let gains[3] = $gain_128
let gains[4] = $gain_254
let gains[5] = $gain_255
let pedestals = pedestal_units * (2 - (gains gt $supply / 2))
let code_lsb_mv = voltages[5] / (255 + pedestals[5])
let code_error_lsb = vecmax(abs(voltages / code_lsb_mv - codes - pedestals))

let voltages_lg = vector(6)
let voltages_lg[0] = $voltage_0_lg
let voltages_lg[1] = $voltage_1_lg
let voltages_lg[2] = $voltage_16_lg
let voltages_lg[3] = $voltage_128_lg
let voltages_lg[4] = $voltage_254_lg
let voltages_lg[5] = $voltage_255_lg
let gains_lg = vector(6)
let gains_lg[0] = $gain_0_lg
let gains_lg[1] = $gain_1_lg
let gains_lg[2] = $gain_16_lg
let gains_lg[3] = $gain_128_lg
let gains_lg[4] = $gain_254_lg
let gains_lg[5] = $gain_255_lg
let pedestals_lg = pedestal_units * (2 - (gains_lg gt $supply / 2))
let code_lsb_lg_mv = voltages_lg[5] / (255 + pedestals_lg[5])
let code_error_lg_lsb = vecmax(abs(voltages_lg / code_lsb_lg_mv - codes - pedestals_lg))
let code_pedestal_lg_lsb = pedestals_lg[0]

let unit_current_hg_ua = ($array_255 - $array_0) / 255
let unit_current_lg_ua = ($array_255_lg - $array_0_lg) / 255
let pedestal_current_ua = $pedestal_hg
let pedestal_current_lg_ua = $pedestal_lg
let pedestal_units = pedestal_current_ua / unit_current_hg_ua
let vbamp_current_ua = $amp
let output_step_na = ($array_raised_coarse - $array_255_coarse) + ($array_raised_fine - $array_255_fine) / 1e3
let cell_output_resistance_gohm = 255 * 0.05 / output_step_na
let headroom_cell_source_mv = $margin_cell_source
let headroom_cell_cascode_mv = $margin_cell_cascode
let headroom_cell_switch_mv = $margin_cell_switch
let headroom_pedestal_source_mv = $margin_pedestal_source
let headroom_pedestal_cascode_mv = $margin_pedestal_cascode
let headroom_sink_main_mv = $margin_sink_main
let headroom_sink_cascode_mv = $margin_sink_cascode
let headroom_sink_amp_mv = $margin_sink_amp

echo "code_voltage_0_mv = $&code_voltage_0_mv"
echo "code_voltage_1_mv = $voltage_1"
echo "code_voltage_16_mv = $voltage_16"
echo "code_voltage_128_mv = $voltage_128"
echo "code_voltage_254_mv = $voltage_254"
echo "code_voltage_255_mv = $&code_voltage_255_mv"
echo "lsb_mv = $&lsb_mv"
echo "code_error_lsb = $&code_error_lsb"
echo "code_voltage_0_lg_mv = $voltage_0_lg"
echo "code_voltage_1_lg_mv = $voltage_1_lg"
echo "code_voltage_16_lg_mv = $voltage_16_lg"
echo "code_voltage_128_lg_mv = $voltage_128_lg"
echo "code_voltage_254_lg_mv = $voltage_254_lg"
echo "code_voltage_255_lg_mv = $voltage_255_lg"
echo "code_lsb_lg_mv = $&code_lsb_lg_mv"
echo "code_pedestal_lg_lsb = $&code_pedestal_lg_lsb"
echo "code_error_lg_lsb = $&code_error_lg_lsb"
echo "unit_current_hg_ua = $&unit_current_hg_ua"
echo "unit_current_lg_ua = $&unit_current_lg_ua"
echo "pedestal_current_ua = $&pedestal_current_ua"
echo "pedestal_current_lg_ua = $&pedestal_current_lg_ua"
echo "pedestal_units = $&pedestal_units"
echo "vbamp_current_ua = $&vbamp_current_ua"
echo "cell_output_resistance_gohm = $&cell_output_resistance_gohm"
echo "headroom_cell_source_mv = $&headroom_cell_source_mv"
echo "headroom_cell_cascode_mv = $&headroom_cell_cascode_mv"
echo "headroom_cell_switch_mv = $&headroom_cell_switch_mv"
echo "headroom_pedestal_source_mv = $&headroom_pedestal_source_mv"
echo "headroom_pedestal_cascode_mv = $&headroom_pedestal_cascode_mv"
echo "headroom_sink_main_mv = $&headroom_sink_main_mv"
echo "headroom_sink_cascode_mv = $&headroom_sink_cascode_mv"
echo "headroom_sink_amp_mv = $&headroom_sink_amp_mv"

* Stop on absurd figures
let pedestal_design_mv = pedestal_units * code_lsb_design * 1000
if (code_voltage_255_mv < 200) | (code_voltage_255_mv > 420)
  echo "Error: code voltage at 255 is $&code_voltage_255_mv mV, outside 200 to 420 mV"
end
if (code_voltage_0_mv < 0.5 * pedestal_design_mv) | (code_voltage_0_mv > 1.5 * pedestal_design_mv)
  echo "Error: code voltage at 0 is $&code_voltage_0_mv mV, outside half to one and a half times $&pedestal_design_mv mV"
end
if code_error_lsb > 1
  echo "Error: code voltage at high gain is $&code_error_lsb LSB off (code + $&pedestal_units) LSB"
end
if code_error_lg_lsb > 1
  echo "Error: code voltage at low gain is $&code_error_lg_lsb LSB off (code + $&code_pedestal_lg_lsb) LSB"
end
if unit_current_lg_ua < 0.4 * unit_current_hg_ua or unit_current_lg_ua > 0.6 * unit_current_hg_ua
  echo "Error: low gain unit current $&unit_current_lg_ua uA is not half of $&unit_current_hg_ua uA"
end
if output_step_na <= 0
  echo "Error: array current did not rise when its output fell"
end
if vbamp_current_ua < 0.8 or vbamp_current_ua > 1.2
  echo "Error: vbamp diode carries $&vbamp_current_ua uA"
end
.endc

.end
