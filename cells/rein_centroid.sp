* rein_centroid: top level, the six leaves wired together
.subckt rein_centroid vdd vss en vref iptat
Xopen vdd vss en vref vref vref nbias nbias iptat rein_centroid_open
.ends rein_centroid

* The same circuit with each of the amplifier's three loops on a pair of ports, so a bench
* can break one of them: vamp is M_out's drain, vcc the top plate of the Miller capacitor
* and nbamp the tail gates. rein_centroid joins vamp and vcc to vref, and nbamp to nbias.
.subckt rein_centroid_open vdd vss en vref vamp vcc nbias nbamp iptat
* R2b's bottom (b_top) and R1's top (b_bot) are both vb until the trim DAC goes between them
Xres vref va vb vb vc vtap vss res_array
Xpnp va vc vss pnp_array
Xquad va vb dp dn tail vss input_quad
Xamp dp dn tail g vamp vcc vtap nbamp kick en vdd vss amplifier
Xmirror g kick kickb nbias iptat vdd vss ptat_mirror
Xstart vref g kick kickb en vdd vss startup

* feed-forward across R2a and R2b. A pole-zero pair cancels when CF/(CF + Cnode) equals the
* node's divider ratio (0.042 at va, 0.119 at vb) with about 2.3 pF of pair gate per node.
* CFB sits above that point for phase lead at ff and 125 C; it also couples the start-up
* ramp into vb and delays the kick's release, which is why it is no larger.
XCFA vref va sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 49 um2, about 0.1 pF
* CFB is on R2b's bottom (res_array's b_top), and stays there when the trim DAC splits vb.
XCFB vref vb sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 324 um2, about 0.67 pF; 15 x 15 left ff at 1.6 V near 50 deg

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
