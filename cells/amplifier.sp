* amplifier: cascoded NMOS first stage with PMOS mirror load, PMOS output device M_out
.subckt amplifier dp dn tail g vref vcc vtap nbias kick en vdd vss

* tail, three copies of the nbias diode: 1.5 uA at 27 C, PTAT, so the pair's gm and the
* loop's crossover hold over temperature
XMT1 tail nbias ts vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion, near 0.1 V of headroom at 125 C
XMT2 tail nbias ts vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit
XMT3 tail nbias ts vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit

* The tail runs while the start-up kicks, so the pair and the load's diode are biased when
* the kick lets go. EN alone turns it off.
XMTS ts en vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide, about 1 mV in series with the tail

* cascodes on the R2a tap, 4/1 keeps 1/gm near 65k at the Miller node
XMC1 g ncas dp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short, so 1/gm at the Miller node stays low
XMC2 d2 ncas dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMC1

* The cascode gates sit behind a low-pass from vtap, which carries 0.43 of any swing on VREF.
* Unfiltered, XMC1 and Cc let the output follow it in phase, a positive feed-forward that cut
* the main loop's effective Miller capacitance and its phase margin at ff. The series resistor
* keeps XCN off vtap itself. Filtering ncas raises the loop's effective Miller capacitance, so
* Cc is smaller to keep the crossover, and with it start-up and re-enable, near where they were.
XRN1 vtap nn1 vss sky130_fd_pr__res_high_po w=0.35 l=180  $ twelve units, 2 MOhm
XRN2 nn1 nn2 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRN3 nn2 nn3 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRN4 nn3 nn4 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRN5 nn4 nn5 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRN6 nn5 nn6 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRN7 nn6 nn7 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRN8 nn7 nn8 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRN9 nn8 nn9 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRN10 nn9 nn10 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRN11 nn10 nn11 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRN12 nn11 ncas vss sky130_fd_pr__res_high_po w=0.35 l=180
XCN ncas vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.47 pF, a pole near 120 kHz with vtap's 0.9 MOhm and the 2 MOhm; 1 MOhm gave 3 deg less at ff_hot

* load, two 24/12 in series a side (576 um2), with no degeneration. A degenerated load left
* a latched state with g low; here the tail copy, squeezed by its own headroom, stays within
* what one side can carry.
XMP1A pg d2 m1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ area for an offset share near 0.2 mV; lvt keeps d2 near 0.8 V at ss, -40 C, 1.6 V
XMP1B m1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ second half of the 24/24 load
XMP2A d2 d2 m2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ diode side, equal to XMP1A
XMP2B m2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ second half of the diode side

* While EN is low, d2 is pulled to VDD, so the load is off and its large gate area does not
* drift for the length of a disable.
XMPD d2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ logic only, as the pull-up on g

* While the start-up kicks, XMP1 is cut off g and one tail unit holds the load's diode near
* its operating point. Before, d2 sat at VDD through the kick; after the release the dp side
* pulled g down unopposed until d2 came down, and VREF peaked up to 15% above final at ff.
* Left on g, XMP1 would carry the diode's current into the kick's replica and stall the kick.
* XMKP sits in its own well on pg. With its body on VDD the body effect raised its threshold,
* and with its gate near 0 V its drive was g less that threshold. At ss and -40 C it dropped
* 32 mV, which moved with VDD and took XMP1's drain along, so the offset followed the supply
* by 2 mV/V and the supply rejection at 100 Hz fell to 53 dB.
XMKP g kick pg pg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ shortest lvt, 5.8 mV across it at ss, -40 C and 1.6 V
XMKL d2 kick dl vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ switch
XMKN dl nbias de vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit, near the dn side's share at the release
XMKE de en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nbias decays slowly after EN falls, so this keeps the sink off while disabled

* M_out, two 1/4 units for both core branches
XMO1 vref g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit of every PTAT copy, 0.24 uA at 27 C
XMO2 vref g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second unit, one per core branch

* indirect Miller capacitor into the cascode source, for a 60 to 110 kHz crossover.
* g carries no added capacitance, because the output pole falls as g grows.
XCC vcc dp sky130_fd_pr__cap_mim_m3_1 w=38 l=38  $ 2.9 pF; 40 x 40 took re-enable at sf and -40 C to 52 us

* estimated wire loads
Cw_g g vss 20f
Cw_pg pg vss 6f  $ with XMKP's well
Cw_dl dl vss 2f
Cw_de de vss 2f
Cw_d2 d2 vss 10f
Cw_vref vref vss 15f
Cw_nbias nbias vss 5f
Cw_ncas ncas vss 5f
.ends amplifier
