Pixel full-scale charge and ground sense sign
.include cells/pixel.spice
.include benches/parts/charge_amp.spice
.include benches/parts/design.spice
.param code = 255

* Supply the pixel through an ammeter
vsupply vdd 0 {vdd}
vpixel vdd pixel_vdd 0

* Build vbamp from 1 uA
xbias vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbamp 0 1u

* Drive the code line like the DAC
* A plain resistor stands for the DAC's source impedance: the code resistor is shared by the whole row, so its
* mismatch must not enter the pixel-to-pixel spread.
vcode code_source 0 {(code + pedestal_units) * code_lsb_design}
rcode code_source code {code_resistance_design}

* Hold gsense at ground, inject once
vgsense gsense 0 0
vmask mask 0 0
vinject inject_drive 0 pulse(0 {vdd} 1u 1n 1n 2u 10u)
rinject inject_drive inject 1k

xpixel pixel_vdd 0 gsense code 0 vbamp inject mask q pixel
vammeter q amp_in 0
xamp amp_in amp_out vdd 0 charge_amp

* Integrate the ammeter current on 1 fF, so 1 V is 1 fC
fcharge 0 charge vammeter 1
ccharge charge 0 1f
rcharge charge 0 1e15

.control
set num_threads=1
save v(code) v(charge) v(xpixel.src) v(xpixel.inj) v(q) v(amp_out)

* Step without device bypass up to 10 ns, trapezoidal steps damped
* The bench runs 30 samples at every corner. Against a 2 ns limit this takes a fifth of the time points and
* moves the charge by 2 ppm.
option klu bypass=0 xmu=0.45
set xtrtol=10
tran 1n 3u 0 10n

* Check the code voltage
meas tran code_v find v(code) at=0.9u
let code_mv = code_v*1000
echo "code_voltage_mv = $&code_mv"
let expected = code_steps*code_lsb_design*1000
if (abs(code_mv - expected) > code_lsb_design*1000)
  echo "Error: code voltage $&code_mv mV far from $&expected mV"
end

* Integrate the charge leaving q
* Read the integrated charge
meas tran q_start find v(charge) at=0.95u
meas tran q_mid find v(charge) at=2.0u
meas tran q_end find v(charge) at=2.95u
let q_early = q_mid - q_start
let q_late = q_end - q_start
let fs_charge = abs(q_late)
echo "fs_charge_fc = $&fs_charge"
let settle_ppm = abs(q_late - q_early)/abs(q_late)*1e6
echo "settle_error_ppm = $&settle_ppm"
if (fs_charge < 1)
  echo "Error: no charge measured"
end

* Report the load step and how far q moved
meas tran inj_before find v(xpixel.inj) at=0.95u
meas tran inj_after find v(xpixel.inj) at=2.9u
meas tran q_before find v(q) at=0.95u
meas tran q_after find v(q) at=2.9u
let inj_step_mv = (inj_before - inj_after)*1000
let q_step_mv = (q_before - q_after)*1000
echo "inj_step_mv = $&inj_step_mv"
echo "q_step_mv = $&q_step_mv"
let loss_pct = q_step_mv/inj_step_mv*100
echo "front_end_loss_pct = $&loss_pct"

* Raise gsense by 10 mV and watch the pass source
op
let src0 = v(xpixel.src)
set src0_value = "$&src0"
alter vgsense dc = 0.01
op
let follow = (v(xpixel.src) - $src0_value)*1000
echo "gsense_follow_mv = $&follow"
.endc
.end
