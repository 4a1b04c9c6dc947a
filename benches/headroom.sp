Far pixel headroom
.include cells/pixel.spice
.include benches/parts/charge_amp.spice

* Supply the far pixel through the row drop at code 255
vsupply vdd 0 {vdd}
vlocal vdd pixel_vdd 41.6m
vground pixel_ground 0 41.6m

* Build vbamp from 1 uA at the edge
xbias vbamp vbamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbamp 0 1u

* Drive the code line like the DAC at code 255
icode 0 code 132.5u
xcoderes code 0 0 sky130_fd_pr__res_high_po_1p41 l=8.6

* Steer into the load
vmask mask 0 0
vinject inject 0 {vdd}

xpixel pixel_vdd pixel_ground pixel_ground code 0 vbamp inject mask q pixel
vammeter q amp_in 0
xamp amp_in amp_out vdd 0 charge_amp

.control
set num_threads=1
op
print v(code) v(pixel_vdd) v(xpixel.gate) v(xpixel.src) v(xpixel.d) v(xpixel.xdda.tailb) v(xpixel.xdda.taila) v(xpixel.xdda.fold1) v(xpixel.xdda.diode) v(xpixel.xdda.stage1)
let tail_a_margin = (abs(@m.xpixel.xdda.xtaila.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xpixel.xdda.xtaila.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "tail_a_margin_mv = $&tail_a_margin"
let tail_a_id = abs(@m.xpixel.xdda.xtaila.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "tail_a_id_na = $&tail_a_id"
let tail_b_margin = (abs(@m.xpixel.xdda.xtailb.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xpixel.xdda.xtailb.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "tail_b_margin_mv = $&tail_b_margin"
let tail_b_id = abs(@m.xpixel.xdda.xtailb.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "tail_b_id_na = $&tail_b_id"
let cascode_b_margin = (abs(@m.xpixel.xdda.xcasb.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xpixel.xdda.xcasb.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "cascode_b_margin_mv = $&cascode_b_margin"
let cascode_b_id = abs(@m.xpixel.xdda.xcasb.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "cascode_b_id_na = $&cascode_b_id"
let pair_a1_margin = (abs(@m.xpixel.xdda.xa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xpixel.xdda.xa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "pair_a1_margin_mv = $&pair_a1_margin"
let pair_a1_id = abs(@m.xpixel.xdda.xa1.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "pair_a1_id_na = $&pair_a1_id"
let pair_a2_margin = (abs(@m.xpixel.xdda.xa2.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xpixel.xdda.xa2.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "pair_a2_margin_mv = $&pair_a2_margin"
let pair_a2_id = abs(@m.xpixel.xdda.xa2.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "pair_a2_id_na = $&pair_a2_id"
let pair_b1_margin = (abs(@m.xpixel.xdda.xb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xpixel.xdda.xb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "pair_b1_margin_mv = $&pair_b1_margin"
let pair_b1_id = abs(@m.xpixel.xdda.xb1.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "pair_b1_id_na = $&pair_b1_id"
let pair_b2_margin = (abs(@m.xpixel.xdda.xb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xpixel.xdda.xb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "pair_b2_margin_mv = $&pair_b2_margin"
let pair_b2_id = abs(@m.xpixel.xdda.xb2.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "pair_b2_id_na = $&pair_b2_id"
let top1_margin = (abs(@m.xpixel.xdda.xtop1.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xpixel.xdda.xtop1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "top1_margin_mv = $&top1_margin"
let load1_margin = (abs(@m.xpixel.xdda.xload1.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xpixel.xdda.xload1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "load1_margin_mv = $&load1_margin"
let load1_id = abs(@m.xpixel.xdda.xload1.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
echo "load1_id_na = $&load1_id"
let load2_margin = (abs(@m.xpixel.xdda.xload2.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xpixel.xdda.xload2.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "load2_margin_mv = $&load2_margin"
let load2_id = abs(@m.xpixel.xdda.xload2.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
echo "load2_id_na = $&load2_id"
let fold1_margin = (abs(@m.xpixel.xdda.xfold1.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xpixel.xdda.xfold1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "fold1_margin_mv = $&fold1_margin"
let fold1_id = abs(@m.xpixel.xdda.xfold1.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
echo "fold1_id_na = $&fold1_id"
let fold2_margin = (abs(@m.xpixel.xdda.xfold2.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xpixel.xdda.xfold2.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "fold2_margin_mv = $&fold2_margin"
let fold2_id = abs(@m.xpixel.xdda.xfold2.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
echo "fold2_id_na = $&fold2_id"
let drive_margin = (abs(@m.xpixel.xdda.xdrive.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xpixel.xdda.xdrive.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "drive_margin_mv = $&drive_margin"
let drive_id = abs(@m.xpixel.xdda.xdrive.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
echo "drive_id_na = $&drive_id"
let source_margin = (abs(@m.xpixel.xdda.xsource.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xpixel.xdda.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "source_margin_mv = $&source_margin"
let source_id = abs(@m.xpixel.xdda.xsource.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
echo "source_id_na = $&source_id"
let pass_margin = (abs(@m.xpixel.xpass.xpass.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xpixel.xpass.xpass.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "pass_margin_mv = $&pass_margin"
let pass_id = abs(@m.xpixel.xpass.xpass.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
echo "pass_id_na = $&pass_id"
let steer_margin = (abs(@m.xpixel.xpulser.xtoload.msky130_fd_pr__nfet_01v8[vds]) - @m.xpixel.xpulser.xtoload.msky130_fd_pr__nfet_01v8[vdsat])*1000
echo "steer_margin_mv = $&steer_margin"
let steer_id = abs(@m.xpixel.xpulser.xtoload.msky130_fd_pr__nfet_01v8[id])*1e9
echo "steer_id_na = $&steer_id"
.endc
.end
