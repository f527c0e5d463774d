* output capacitance case: outp carries more wiring capacitance than outn
.subckt transconductor inp inn outp outn ibias1 ibias2 vdd vss
X0 outp inn tail1 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 outn inp tail1 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
Cw0 inp outp 1.5e-15
Cw1 outn outp 2.25e-15
Cw2 outp vss 7.5e-15
Cw3 outn vss
+ 4e-15
Cw4 outp vss 0.5f
Cw5 inn tail1 9e-15
.ends transconductor
