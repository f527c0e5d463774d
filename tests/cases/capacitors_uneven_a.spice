* capacitors_medium stand-in whose unit A has five units and B four
.subckt capacitors_medium topa bota topb botb vss
XA1 topa bota sky130_fd_pr__cap_mim_m3_1 w=8 l=6
XA2 topa bota sky130_fd_pr__cap_mim_m3_1 w=8 l=6
XA3 topa bota sky130_fd_pr__cap_mim_m3_1 w=8 l=6
XA4 topa bota sky130_fd_pr__cap_mim_m3_1 w=8 l=6
XA5 topa bota sky130_fd_pr__cap_mim_m3_1 w=8 l=6
XB1 topb botb sky130_fd_pr__cap_mim_m3_1 w=8 l=6
XB2 topb botb sky130_fd_pr__cap_mim_m3_1 w=8 l=6
XB3 topb botb sky130_fd_pr__cap_mim_m3_1 w=8 l=6
XB4 topb botb sky130_fd_pr__cap_mim_m3_1 w=8 l=6
.ends capacitors_medium
