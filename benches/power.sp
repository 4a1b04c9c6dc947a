Pixel power at code 0
.include cells/pixel.spice
.include benches/parts/charge_amp.spice
.include cells/code_resistor.spice
.include benches/parts/design.spice

* Supply the pixel alone through its own source
vsupply vdd 0 {vdd}
vpixel pixel_vdd 0 {vdd}

* Build vbamp from 1 uA
xbias vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbamp 0 1u

* Drive the code line like the DAC at code 0
icode 0 code {pedestal_units * unit_current_design}
xcoderes code 0 code_resistor

* Toggle inject every microsecond
vmask mask 0 0
vinject inject_drive 0 pulse(0 {vdd} 1u 1n 1n 1u 2u)
rinject inject_drive inject 1k

xpixel pixel_vdd 0 0 code 0 vbamp inject mask q pixel
vammeter q amp_in 0
xamp amp_in amp_out vdd 0 charge_amp

.control
set num_threads=1
save v(code) v(pixel_vdd) i(vpixel)
tran 1n 5u 0 2n

* Check the code voltage
meas tran code_v find v(code) at=0.9u
let code_mv = code_v*1000
echo "code_voltage_mv = $&code_mv"
let expected = pedestal_units*code_lsb_design*1000
if (abs(code_mv - expected) > 0.2*expected)
  echo "Error: code voltage $&code_mv mV far from $&expected mV"
end

* Average over two whole inject periods
let power = -v(pixel_vdd)*i(vpixel)
meas tran power_avg avg power from=1u to=5u
let power_uw = power_avg*1e6
echo "pixel_power_uw = $&power_uw"
if (power_uw < 1)
  echo "Error: pixel draws almost no power"
end
.endc
.end
