* output capacitance case: outn has no capacitor
.subckt transconductor inp inn outp outn ibias1 ibias2 vdd vss
X0 outp inn tail1 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 outn inp tail1 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
Cw0 inp outp 1.5e-15
Cw1 outp vss 7.5e-15
Cw2 inn tail1 9e-15
.ends transconductor
