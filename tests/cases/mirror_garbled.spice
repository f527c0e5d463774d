* mirror_medium stand-in with a line ngspice cannot read
.subckt mirror_medium bias vss outa outb
XR1 bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XA1 outa bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=
XB1 outb bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends mirror_medium
