* output capacitance case: a capacitor whose value is not a number
.subckt transconductor inp inn outp outn ibias1 ibias2 vdd vss
Cw0 outn outp 2.25e-15
Cw1 outp vss 7.5e-1S
Cw2 outn vss 4e-15
.ends transconductor
