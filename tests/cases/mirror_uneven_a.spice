* mirror_medium stand-in whose output A has five reference fingers' worth and B four
.subckt mirror_medium bias vss outa outb
XR1 bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XA1 outa bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XA2 outa bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XA3 outa bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XA4 outa bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XA5 outa bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XB1 outb bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XB2 outb bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XB3 outb bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XB4 outb bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends mirror_medium
