* rein_centroid: top level, the seven leaves wired together; t0 to t6 are the trim code, 64 untrimmed
.subckt rein_centroid vdd vss en vref iptat t0 t1 t2 t3 t4 t5 t6
Xopen vdd vss en vref vref vref nbias nbias iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid_open
.ends rein_centroid

* The same circuit with each of the amplifier's three loops on a pair of ports, so a bench
* can break one of them: vamp is M_out's drain, vcc the top plate of the Miller capacitor
* and nbamp the tail gates. rein_centroid joins vamp and vcc to vref, and nbamp to nbias.
.subckt rein_centroid_open vdd vss en vref vamp vcc nbias nbamp iptat t0 t1 t2 t3 t4 t5 t6
* The trim strings sit between R2a's bottom (va) and the 1x emitter (e1), between R2b's bottom
* (vb) and R1's top (vr1), and between R1's bottom (vc) and the 8x emitters (e8); the pair's
* gates are the trees' outputs sa and sb.
Xres vref va vb vr1 vc vtap vss res_array
Xpnp e1 e8 vss pnp_array
Xdac va e1 vb vr1 vc e8 sa sb t0 t1 t2 t3 t4 t5 t6 vdd vss trim_dac
Xquad sa sb dp dn tail vss input_quad
Xamp dp dn tail g vamp vcc vtap nbamp kick en vdd vss amplifier
Xmirror g kick kickb nbias iptat vdd vss ptat_mirror
Xstart vref g kick kickb en vdd vss startup

* feed-forward across R2a and R2b. A pole-zero pair cancels when CF/(CF + Cnode) equals the
* node's divider ratio (0.042 at va, 0.119 at vb) with about 2.3 pF of pair gate per node.
* CFB sits above that point for phase lead at ff and 125 C; it also couples the start-up
* ramp into vb and delays the kick's release, which is why it is no larger.
XCFA vref va sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 49 um2, about 0.1 pF
* CFB is on R2b's bottom (res_array's b_top).
XCFB vref vb sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 324 um2, about 0.67 pF; 15 x 15 left ff at 1.6 V near 50 deg

* estimated wire loads between the blocks
Cw_vref vref vss 40f
Cw_va va vss 15f
Cw_vb vb vss 15f
Cw_vc vc vss 10f
Cw_vtap vtap vss 15f
Cw_g g vss 20f
Cw_sa sa vss 10f
Cw_sb sb vss 10f
Cw_dp dp vss 10f
Cw_dn dn vss 10f
Cw_tail tail vss 10f
.ends rein_centroid_open
