end-to-end resistance of resistors_medium against kit res_high_po devices of its drawn segments
.param vtest=0.9

vsupply vdd 0 {vdd}
vground vss 0 0
xarray ra rb rc rd vss resistors_medium

* each unit from vtest to ground through a zero-volt source that reads its current
vdrive_a ra 0 {vtest}
vsense_a rb 0 0
vdrive_b rc 0 {vtest}
vsense_b rd 0 0

* the drawn segments of one unit, as in tiles/resistors_medium.tile: two in series, twice in parallel
xkit1 kit_p kit_1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
xkit2 kit_1 kit_n vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
xkit3 kit_p kit_2 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
xkit4 kit_2 kit_n vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
vdrive_kit kit_p 0 {vtest}
vsense_kit kit_n 0 0

.control
op

let vtest_v = v(ra)
let unit_a_ohm = vtest_v / i(vsense_a)
let unit_b_ohm = vtest_v / i(vsense_b)
let kit_ohm = vtest_v / i(vsense_kit)
let error_a_pct = 100 * (unit_a_ohm / kit_ohm - 1)
let error_b_pct = 100 * (unit_b_ohm / kit_ohm - 1)
let value_error_pct = abs(error_a_pct)
if abs(error_b_pct) > value_error_pct
  let value_error_pct = abs(error_b_pct)
end
echo "unit_a_ohm = $&unit_a_ohm"
echo "unit_b_ohm = $&unit_b_ohm"
echo "kit_ohm = $&kit_ohm"
echo "error_a_pct = $&error_a_pct"
echo "error_b_pct = $&error_b_pct"
echo "value_error_pct = $&value_error_pct"
.endc
.end
