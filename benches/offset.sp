transconductor input offset, the differential input that nulls the differential output
.include $ROOT/benches/conditions.spice

xdut inp inn outp outn ibias1 ibias2 vdd vss transconductor
vsupply vdd 0 {vdd}
vground vss 0 0
ib1 vdd ibias1 {ibias1}
ib2 vdd ibias2 {ibias2}
vcm cm 0 {vcm}
einp inp cm vos 0 0.5
einn inn cm vos 0 -0.5

* a high-gain loop drives vos until the differential output is zero
eloop vos 0 outp outn -1e4

.control
op
let vos_mv = v(vos) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
