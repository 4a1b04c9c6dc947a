* Row charge at code 255

.control
* record the row drop at code 255
let far_ground_mv = 1000 * v(grow_64)
let far_supply_drop_mv = 1000 * (v(vdd) - v(vrow_64))
echo "far_ground_rise_mv = $&far_ground_mv"
echo "far_supply_drop_mv = $&far_supply_drop_mv"
echo "kit_devices = $&kit_devices"

* inject once and integrate the charge leaving each q
tran 0.2n 1.3u
let charge_near = 0
let charge_far = 0
meas tran charge_near integ i(vq_near) from=190n to=1.19u
meas tran charge_far integ i(vq_far) from=190n to=1.19u
if (charge_near = 0) | (charge_far = 0)
  echo "Error: a charge measure did not run"
end

let near_fc = abs(charge_near) * 1e15
let far_fc = abs(charge_far) * 1e15
let error_pct = 100 * abs(far_fc - near_fc) / near_fc
let signed_pct = 100 * (far_fc - near_fc) / near_fc
echo "near_fs_charge_fc = $&near_fc"
echo "far_fs_charge_fc = $&far_fc"
echo "near_far_error_pct = $&error_pct"
echo "far_minus_near_pct = $&signed_pct"
.endc
