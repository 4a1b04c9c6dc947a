Masked pixel charge beside an enabled pixel
.include cells/pixel.spice
.include benches/parts/charge_amp.spice
.include cells/code_resistor.spice
.include benches/parts/design.spice

vsupply vdd 0 {vdd}

* Build vbamp from 1 uA
xbias vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbamp 0 1u

* Drive the code line like the DAC at code 255
icode 0 code {code_steps * unit_current_design}
xcoderes code 0 code_resistor

* Share the inject line, mask one pixel
vinject inject_drive 0 pulse(0 {vdd} 1u 1n 1n 2u 10u)
rinject inject_drive inject 1k
venable enable_mask 0 0
vmask masked_mask 0 {vdd}

xenabled vdd 0 0 code 0 vbamp inject enable_mask enabled_q pixel
venabled enabled_q enabled_in 0
xenabled_amp enabled_in enabled_out vdd 0 charge_amp

xmasked vdd 0 0 code 0 vbamp inject masked_mask masked_q pixel
vmasked masked_q masked_in 0
xmasked_amp masked_in masked_out vdd 0 charge_amp

* Integrate each ammeter current on 1 fF, so 1 V is 1 fC
fenabled 0 enabled_integral venabled 1
cenabled enabled_integral 0 1f
renabled enabled_integral 0 1e15
fmasked 0 masked_integral vmasked 1
cmasked masked_integral 0 1f
rmasked masked_integral 0 1e15

.control
set num_threads=1
save v(code) v(enabled_integral) v(masked_integral)
tran 1n 3u 0 2n

* Check the code voltage
meas tran code_v find v(code) at=0.9u
let code_mv = code_v*1000
echo "code_voltage_mv = $&code_mv"
if (abs(code_mv - 300) > 60)
  echo "Error: code voltage $&code_mv mV far from 300 mV"
end

* Read both charges up to the falling edge
meas tran enabled_start find v(enabled_integral) at=0.95u
meas tran enabled_end find v(enabled_integral) at=2.95u
meas tran masked_start find v(masked_integral) at=0.95u
meas tran masked_end find v(masked_integral) at=2.95u
let enabled_charge = enabled_end - enabled_start
let masked_charge = masked_end - masked_start
let enabled_fc = abs(enabled_charge)
let masked_ac = masked_charge*1e3
echo "enabled_charge_fc = $&enabled_fc"
echo "masked_charge_ac = $&masked_ac"
if (enabled_fc < 1)
  echo "Error: enabled pixel injected no charge"
end
let masked_lsb = abs(masked_charge)/(abs(enabled_charge)/code_steps)
echo "masked_charge_lsb = $&masked_lsb"
.endc
.end
