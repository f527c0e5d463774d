* output capacitance case: outn carries more wiring capacitance than outp
.subckt transconductor inp inn outp outn ibias1 ibias2 vdd vss
X0 outp inn tail1 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 outn inp tail1 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
Cw0 inp outn 1.5e-15
Cw1 outn outp 2.25e-15
Cw2 outn vss 7.5e-15
Cw3 outp vss
+ 4e-15
Cw4 outn vss 0.5f
Cw5 inn tail1 9e-15
.ends transconductor
