Pixel headroom at the far and near ends of the row
.include benches/parts/charge_amp.spice
.include cells/code_resistor.spice
.include benches/parts/design.spice

* Supply the far pixel through the row drop at code 255
vsupply vdd 0 {vdd}
vlocal vdd pixel_vdd {far_drop_full}
vground pixel_ground 0 {far_drop_full}

* Build vbamp from 1 uA at the edge
xbias vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbamp 0 1u

* Drive the code line like the DAC at code 255
icode 0 code {code_steps * unit_current_design}
xcoderes code 0 code_resistor

* Steer into the load
vmask mask 0 0
vinject inject 0 {vdd}

* Wire the pixel from its leaves
* The leaves keep their schematic device names for the probes below once the pixel level is drawn, so
* the pixel level's wiring and wire-load estimates are repeated here.
xdda pixel_vdd pixel_ground vbamp code src pixel_ground 0 gate dda
xpass d gate src pixel_ground pass_stage
xpulser pixel_vdd pixel_ground inject mask d inj q pulser
cgate gate pixel_ground 2f
csrc src pixel_ground 3f
cd d pixel_ground 2f
cinj inj pixel_ground 3f
vammeter q amp_in 0
xamp amp_in amp_out vdd 0 charge_amp

.control
set num_threads=1

* Measure the far pixel steering into the load
op
let code_mv = v(code)*1000
echo "code_voltage_mv = $&code_mv"
if (code_mv < 200)
  echo "Error: code voltage $&code_mv mV far below 300 mV"
end
let tail_a = (abs(@m.xdda.xtaila.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xtaila.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "tail_a_margin_mv = $&tail_a"
let tail_b = (abs(@m.xdda.xtailb.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xtailb.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "tail_b_margin_mv = $&tail_b"
let cascode_b = (abs(@m.xdda.xcasb.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xcasb.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "cascode_b_margin_mv = $&cascode_b"
let pair_a1 = (abs(@m.xdda.xa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "pair_a1_margin_mv = $&pair_a1"
let pair_a2 = (abs(@m.xdda.xa2.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xa2.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "pair_a2_margin_mv = $&pair_a2"
let pair_b1 = (abs(@m.xdda.xb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "pair_b1_margin_mv = $&pair_b1"
let pair_b2 = (abs(@m.xdda.xb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "pair_b2_margin_mv = $&pair_b2"
let top1 = (abs(@m.xdda.xtop1.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xtop1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "top1_margin_mv = $&top1"
let fold1 = (abs(@m.xdda.xfold1.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xdda.xfold1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "fold1_margin_mv = $&fold1"
let fold2 = (abs(@m.xdda.xfold2.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xdda.xfold2.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "fold2_margin_mv = $&fold2"
let load1 = (abs(@m.xdda.xload1.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xdda.xload1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "load1_margin_mv = $&load1"
let load2 = (abs(@m.xdda.xload2.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xdda.xload2.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "load2_margin_mv = $&load2"
let drive = (abs(@m.xdda.xdrive.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xdda.xdrive.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "drive_margin_mv = $&drive"
let source = (abs(@m.xdda.xsource.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "source_margin_mv = $&source"
let pass = (abs(@m.xpass.xpass.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xpass.xpass.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "pass_margin_mv = $&pass"
let steer_load = (abs(@m.xpulser.xtoload.msky130_fd_pr__nfet_01v8[vds]) - @m.xpulser.xtoload.msky130_fd_pr__nfet_01v8[vdsat])*1000
echo "steer_load_margin_mv = $&steer_load"
let gate_room = (v(pixel_vdd) - v(gate))*1000
echo "gate_below_supply_mv = $&gate_room"
let far_tail = abs(@m.xdda.xtaila.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
set far_tail_value = "$&far_tail"
echo "far_tail_na = $&far_tail"

* Compare the two tail currents
let far_tail_b = abs(@m.xdda.xtailb.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let tail_ratio = abs(far_tail_b/far_tail - 1)*100
echo "tail_ratio_error_pct = $&tail_ratio"

* Steer into the dummy
alter vinject dc = 0
op
let steer_dummy = (abs(@m.xpulser.xtodummy.msky130_fd_pr__nfet_01v8[vds]) - @m.xpulser.xtodummy.msky130_fd_pr__nfet_01v8[vdsat])*1000
echo "steer_dummy_margin_mv = $&steer_dummy"

* Move the pixel to the near end
alter vinject dc = {vdd}
alter vlocal dc = 0
alter vground dc = 0
op
let near_pair_b1 = (abs(@m.xdda.xb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "near_pair_b1_margin_mv = $&near_pair_b1"
let near_pair_b2 = (abs(@m.xdda.xb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xdda.xb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "near_pair_b2_margin_mv = $&near_pair_b2"
let near_tail = abs(@m.xdda.xtaila.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "near_tail_na = $&near_tail"
let far_bias = $far_tail_value/near_tail*100
echo "far_bias_pct = $&far_bias"
.endc
.end
