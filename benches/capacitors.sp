capacitance between the plates of capacitors_medium against kit devices of its drawn units
* each copy has one top plate driven and every other net at ac ground; the bottom plate's
* current is read through a zero-volt source, so its wiring to the substrate carries none
vdrive_a topa_a 0 dc 0 ac 1
vsense_a bota_a 0 0
xcap_a topa_a bota_a 0 0 0 capacitors_medium

vdrive_b topb_b 0 dc 0 ac 1
vsense_b botb_b 0 0
xcap_b 0 0 topb_b botb_b 0 capacitors_medium

* kit devices of the drawn units, w=8 l=6 as in tiles/capacitors_medium.tile, one a unit
vkit_drive_a kit_topa 0 dc 0 ac 1
vkit_sense_a kit_bota 0 0
xkit_a1 kit_topa kit_bota sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xkit_a2 kit_topa kit_bota sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xkit_a3 kit_topa kit_bota sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xkit_a4 kit_topa kit_bota sky130_fd_pr__cap_mim_m3_1 w=8 l=6

vkit_drive_b kit_topb 0 dc 0 ac 1
vkit_sense_b kit_botb 0 0
xkit_b1 kit_topb kit_botb sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xkit_b2 kit_topb kit_botb sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xkit_b3 kit_topb kit_botb sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xkit_b4 kit_topb kit_botb sky130_fd_pr__cap_mim_m3_1 w=8 l=6

.control
ac lin 1 1meg 1meg

* a capacitor's current leads the drive, so its imaginary part is positive
let scale = 1e15 / (2 * pi * frequency)
let ca_ff = imag(i(vsense_a)) * scale
let cb_ff = imag(i(vsense_b)) * scale
let kit_a_ff = imag(i(vkit_sense_a)) * scale
let kit_b_ff = imag(i(vkit_sense_b)) * scale
let error_a_pct = 100 * (ca_ff / kit_a_ff - 1)
let error_b_pct = 100 * (cb_ff / kit_b_ff - 1)
let value_error_pct = abs(error_a_pct)
if abs(error_b_pct) > value_error_pct
  let value_error_pct = abs(error_b_pct)
end
echo "ca_ff = $&ca_ff"
echo "cb_ff = $&cb_ff"
echo "kit_a_ff = $&kit_a_ff"
echo "kit_b_ff = $&kit_b_ff"
echo "error_a_pct = $&error_a_pct"
echo "error_b_pct = $&error_b_pct"
echo "value_error_pct = $&value_error_pct"
.endc
.end
