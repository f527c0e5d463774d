* output capacitance case: a pair, its dummies, its tail and its loads, for the operating point
* of the output node; each output has one device drain and one device source on it, and the
* two loads are drawn one as the fixed-width segment and one as the generic device
.subckt transconductor inp inn outp outn ibias1 ibias2 vdd vss
X0 outp inn tail1 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 tail1 inn outp vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X2 outn inp tail2 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X3 tail2 inp outn vss sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=1
X4 outp vss vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=1
X5 vss vss outn vss sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=1
X6 tail1 ibias1 vss vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X7 ibias1 ibias1 vss vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X8 tail2 ibias2 vss vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X9 ibias2 ibias2 vss vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X10 mid_p outp vss sky130_fd_pr__res_high_po_1p41 l=2.65
X11 vdd mid_p vss sky130_fd_pr__res_high_po_1p41 l=2.65
X12 outn mid_n vss sky130_fd_pr__res_high_po w=1.41 l=2.65
X13 mid_n vdd vss sky130_fd_pr__res_high_po_1p41 l=2.65
X14 vss vss vss sky130_fd_pr__res_high_po_1p41 l=2.65
Cw0 outn outp 1e-15
Cw1 outp vss 2e-15
Cw2 outn vss 3e-15
.ends transconductor
