* pnp_medium stand-in written for the bench tests, cut off inside an instance line
.subckt pnp_medium ea ba eb bb vss
XD1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD4 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XB1 vss bb eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XB2 vss bb eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XB3 vss bb eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XD7 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XB4 vss bb eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XA1 vss ba
