* pnp_array: 5x5 pnp_05v5 W3p40L3p40, the 1x unit at the centre, 8x around it, 16-unit dummy ring
.subckt pnp_array e1 e8 vss

* row 0, dummy ring
XD00 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD01 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD02 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD03 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD04 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 1
XD10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ11 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ12 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ13 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 2, the single unit at the centre
XD20 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ21 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ22 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ Q1, the larger kit cell for IS and beta matching
XQ23 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD24 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 3
XD30 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ31 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ32 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ33 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD34 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 4, dummy ring
XD40 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD41 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD42 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD43 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD44 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
