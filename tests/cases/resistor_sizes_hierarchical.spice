* resistors_case as subcircuits: a chain for each unit and a two-port dummy tied to vss at both ends
.subckt end_dummy p n
XR p n n sky130_fd_pr__res_high_po_0p69 w=0.69 l=4
.ends end_dummy

.subckt chain_a top bottom vss
XS1 top middle vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=4
XS2 middle bottom vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=7
.ends chain_a

.subckt chain_b top bottom vss
XS1 top middle vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=5
XS2 middle bottom vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=6
.ends chain_b

.subckt resistors_case ra rb rc rd vss
XDL vss vss end_dummy
XA ra rb vss chain_a
XB rc rd vss chain_b
XDR vss vss end_dummy
.ends resistors_case
