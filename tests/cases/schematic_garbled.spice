* a netlist cut off inside the block
.subckt transconductor inp inn outp outn ibias1 ibias2 vdd vss
XRP1 rp_1 vdd vss sky130_fd_pr__res_high_po W=1.41 L=5.52 mult=1 m=1
XM1[0] outn inp tail1 vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf
