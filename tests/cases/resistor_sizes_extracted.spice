* resistors_case extracted, in the form Magic writes with c parasitics
.subckt resistors_case ra rb rc rd vss
X0 net_2_425_10_695 rb vss sky130_fd_pr__res_high_po_0p69 l=7
X1 net_2_425_10_695 ra vss sky130_fd_pr__res_high_po_0p69 l=4
X2 vss vss vss sky130_fd_pr__res_high_po_0p69 l=4
X3 net_3_615_10_695 rd vss sky130_fd_pr__res_high_po_0p69 l=6
X4 vss vss vss sky130_fd_pr__res_high_po_0p69 l=4
X5 net_3_615_10_695 rc vss sky130_fd_pr__res_high_po_0p69 l=5
Cw0 net_2_425_10_695 net_3_615_10_695 1.45905e-15
Cw1 net_2_425_10_695 vss 2.18759e-15
Cw2 ra rb 6.4836e-16
Cw3 rc rd 1.03227e-15
.ends resistors_case
