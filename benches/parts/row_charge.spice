* Row charge at code 255

.control
* record the row drop at code 255
let far_ground_mv = 1000 * v(grow_64)
let far_supply_drop_mv = 1000 * (v(vdd) - v(vrow_64))
echo "far_ground_rise_mv = $&far_ground_mv"
echo "far_supply_drop_mv = $&far_supply_drop_mv"
echo "kit_devices = $&kit_devices"

* inject once and integrate the charge leaving each q
* KLU takes about a third less time than SPARSE on this deck, which ngspice runs unless told. The
* transient runs without device bypass, its trapezoidal steps damped by xmu 0.45, trtol at 10 where
* XSPICE devices would cut it to 1 (xtrtol), and a 10 ns step limit.
option noinit klu bypass=0 xmu=0.45
set xtrtol=10
save v(charge_near) v(charge_far)
tran 0.5n 1.3u 0 10n
let near_start = 0
let near_end = 0
let far_start = 0
let far_end = 0
meas tran near_start find v(charge_near) at=190n
meas tran near_end find v(charge_near) at=1.19u
meas tran far_start find v(charge_far) at=190n
meas tran far_end find v(charge_far) at=1.19u
if (near_end = 0) | (far_end = 0)
  echo "Error: a charge measure did not run"
end

let near_fc = abs(near_end - near_start)
let far_fc = abs(far_end - far_start)
let error_pct = 100 * abs(far_fc - near_fc) / near_fc
let signed_pct = 100 * (far_fc - near_fc) / near_fc
echo "near_fs_charge_fc = $&near_fc"
echo "far_fs_charge_fc = $&far_fc"
echo "near_far_error_pct = $&error_pct"
echo "far_minus_near_pct = $&signed_pct"
.endc
