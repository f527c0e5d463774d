* resistors_medium cut off inside an instance line
.subckt resistors_medium ra rb rc rd vss
XA1 ra a1_1 vss sky130_fd_pr__res_high_po_1p41 w=
