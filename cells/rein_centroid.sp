* rein_centroid: top level, the six leaves wired together
.subckt rein_centroid vdd vss en vref iptat
Xopen vdd vss en vref vref iptat rein_centroid_open
.ends rein_centroid

* The same circuit with the amplifier's output (M_out drain and Cc) on its own port vamp,
* so the loop bench can break the loop there; rein_centroid joins vamp to vref.
.subckt rein_centroid_open vdd vss en vref vamp iptat
Xres vref va vb vc vtap vss res_array
Xpnp va vc vss pnp_array
Xquad va vb dp dn tail vss input_quad
Xamp dp dn tail g vamp vtap vdd vss amplifier
Xmirror g iptat vdd vss ptat_mirror
Xstart vref g en vdd vss startup

* feed-forward across R2a and R2b. Each pole-zero pair cancels when CF/(CF + Cnode) equals
* the node's divider ratio (0.042 at va, 0.119 at vb) with about 2.3 pF of pair gate per node
XCFA vref va sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 49 um2, about 0.1 pF
XCFB vref vb sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 144 um2, about 0.29 pF

* estimated wire loads between the blocks
Cw_vref vref vss 40f
Cw_va va vss 15f
Cw_vb vb vss 15f
Cw_vc vc vss 10f
Cw_vtap vtap vss 15f
Cw_g g vss 20f
Cw_dp dp vss 10f
Cw_dn dn vss 10f
Cw_tail tail vss 10f
.ends rein_centroid_open
