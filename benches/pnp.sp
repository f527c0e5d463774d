delta-VBE of pnp_medium, one unit against eight at equal emitter currents, against kT/q ln 8
* 2 uA a branch, as the PTAT core of the tuning bias runs; high injection in the single unit
* raises the error as the current grows
.param iemitter=2u

vsupply vdd 0 {vdd}
vground vss 0 0
xarray ea ba eb bb vss pnp_medium

* each side's emitter fed from vdd, its base held at 0 V through a source that reads its current
iemitter_a vdd ea {iemitter}
iemitter_b vdd eb {iemitter}
vbase_a ba 0 0
vbase_b bb 0 0

* the corner's temperature in kelvin, taken from the simulator
btemp kelvin 0 v = temper + 273.15

.control
op

* drawn ratio of B units to A units, as in tiles/pnp_medium.tile
let ratio = 8

let temp_k = v(kelvin)
let vbe_a_v = v(ea)
let vbe_b_v = v(eb)
let ib_a_ua = i(vbase_a) * 1e6
let ib_b_ua = i(vbase_b) * 1e6
let dvbe_mv = 1000 * (vbe_a_v - vbe_b_v)
let vt_ln_n_mv = 1000 * boltz * temp_k / echarge * ln(ratio)
let dvbe_error_pct = abs(100 * (dvbe_mv / vt_ln_n_mv - 1))
echo "temp_k = $&temp_k"
echo "vbe_a_v = $&vbe_a_v"
echo "vbe_b_v = $&vbe_b_v"
echo "ib_a_ua = $&ib_a_ua"
echo "ib_b_ua = $&ib_b_ua"
echo "dvbe_mv = $&dvbe_mv"
echo "vt_ln_n_mv = $&vt_ln_n_mv"
echo "dvbe_error_pct = $&dvbe_error_pct"
.endc
.end
