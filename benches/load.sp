transconductor load resistance at the corner, with both tails off
.include $ROOT/benches/conditions.spice

* each output held one volt below the supply, as the sizing study measures its loads
.param drop=1

xdut inp inn outp outn ibias1 ibias2 vdd vss transconductor
vsupply vdd 0 {vdd}
vground vss 0 0
ib1 vdd ibias1 0
ib2 vdd ibias2 0
vinp inp 0 {vcm}
vinn inn 0 {vcm}
voutp outp 0 {vdd - drop}
voutn outn 0 {vdd - drop}
vdrop dropped 0 {drop}

.control
op
let load_p_kohm = v(dropped) / i(voutp) / 1e3
let load_n_kohm = v(dropped) / i(voutn) / 1e3
let load_kohm = (load_p_kohm + load_n_kohm) / 2
echo "load_p_kohm = $&load_p_kohm"
echo "load_n_kohm = $&load_n_kohm"
echo "load_kohm = $&load_kohm"
.endc
.end
