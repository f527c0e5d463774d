mirror ratio of mirror_medium with each output held at the reference voltage
.param iref=25u

vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd bias {iref}
xmirror bias vss outa outb mirror_medium

* each output sits at the reference voltage, through a zero-volt source that reads its current
ehold_a hold_a 0 bias 0 1
vsense_a hold_a outa 0
ehold_b hold_b 0 bias 0 1
vsense_b hold_b outb 0

.control
op

* drawn ratio of each output to the reference, as in tiles/mirror_medium.tile
let ratio_a = 4
let ratio_b = 4

let iref_ua = @iref[dc] * 1e6
let iouta_ua = i(vsense_a) * 1e6
let ioutb_ua = i(vsense_b) * 1e6
let error_a_pct = 100 * (iouta_ua / (ratio_a * iref_ua) - 1)
let error_b_pct = 100 * (ioutb_ua / (ratio_b * iref_ua) - 1)
let ratio_error_pct = abs(error_a_pct)
if abs(error_b_pct) > ratio_error_pct
  let ratio_error_pct = abs(error_b_pct)
end
let vbias_v = v(bias)
echo "vbias_v = $&vbias_v"
echo "iref_ua = $&iref_ua"
echo "iouta_ua = $&iouta_ua"
echo "ioutb_ua = $&ioutb_ua"
echo "error_a_pct = $&error_a_pct"
echo "error_b_pct = $&error_b_pct"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
