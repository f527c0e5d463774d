* resistors_case extracted, with no l= on X5
.subckt resistors_case ra rb rc rd vss
X0 net_2_425_10_695 rb vss sky130_fd_pr__res_high_po_0p69 l=7
X1 net_2_425_10_695 ra vss sky130_fd_pr__res_high_po_0p69 l=4
X2 vss vss vss sky130_fd_pr__res_high_po_0p69 l=4
X3 net_3_615_10_695 rd vss sky130_fd_pr__res_high_po_0p69 l=6
X4 vss vss vss sky130_fd_pr__res_high_po_0p69 l=4
X5 net_3_615_10_695 rc vss sky130_fd_pr__res_high_po_0p69
.ends resistors_case
