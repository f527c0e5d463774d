dc transfer of the transconductor with A2 off
.include $ROOT/benches/conditions.spice

xdut inp inn outp outn ibias1 ibias2 vdd vss transconductor
vdd vdd 0 {vdd}
vss vss 0 0
ib1 vdd ibias1 dc {ibias1}
ib2 vdd ibias2 dc 0

* differential input about the common mode, half on each side
vcm cm 0 {vcm}
vdiff d 0 0
einp inp cm d 0 0.5
einn inn cm d 0 -0.5

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
dc vdiff -0.2 0.2 0.002
let out = v(outp) - v(outn)
wrdata transfer.txt out
.endc
.end
