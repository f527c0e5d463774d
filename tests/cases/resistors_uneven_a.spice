* resistors_medium with one segment of unit A drawn 24 um long
.subckt resistors_medium ra rb rc rd vss
XD1 vss vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
XA1 ra a1_1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=24
XB1 rc b1_1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
XB2 b1_1 rd vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
XA2 a1_1 rb vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
XD2 vss vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
XD3 vss vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
XB3 rc b2_1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
XA3 ra a2_1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
XA4 a2_1 rb vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
XB4 b2_1 rd vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
XD4 vss vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12
.ends resistors_medium
