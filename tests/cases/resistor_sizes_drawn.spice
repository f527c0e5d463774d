* resistors_case drawn: four connected segments of unequal length and two shorted end dummies
.subckt resistors_case ra rb rc rd vss
XD1 vss vss vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=4
XA1 ra a1_1 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=4
XB1 rc b1_1 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=5
XB2 b1_1 rd vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=6
XA2 a1_1 rb vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=7
XD2 vss vss vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=4
.ends resistors_case
