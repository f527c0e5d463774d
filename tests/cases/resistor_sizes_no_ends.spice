* resistors_case drawn, cut off before its .ends
.subckt resistors_case ra rb rc rd vss
XD1 vss vss vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=4
XA1 ra a1_1 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=4
XB1 rc b1_1 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=5
