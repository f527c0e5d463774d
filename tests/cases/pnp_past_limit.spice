* pnp_medium stand-in written for the bench tests, with 500 ohm between ea and the emitter of unit A, 1 mV at 2 uA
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
XA1 vss ba ea_unit sky130_fd_pr__pnp_05v5_W3p40L3p40
XB5 vss bb eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XD9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XB6 vss bb eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XB7 vss bb eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XB8 vss bb eb sky130_fd_pr__pnp_05v5_W3p40L3p40
XD11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
rwire ea ea_unit 500
.ends pnp_medium
