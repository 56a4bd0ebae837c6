* input_quad: nfet_01v8_lvt pair as a cross-coupled quad (A B / B A), dummies at the row ends
.subckt input_quad va vb dp dn tail vss

* 25/10 a device, two a side: 500 um2 a side holds the pair near 0.34 mV sigma,
* and W/L 5 a side keeps the tail node near 0.1 V at ff and 125 C
XA0 dp va tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ A, upper left
XB0 dn vb tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ B, upper right
XB1 dn vb tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ B, lower left
XA1 dp va tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ A, lower right

* row-end dummies, every pin on vss
XDL0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ row-end dummy
XDR0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ row-end dummy
XDL1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ row-end dummy
XDR1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ row-end dummy
.ends input_quad
