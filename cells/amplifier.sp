* amplifier: cascoded NMOS first stage with degenerated PMOS load, PMOS output device M_out
.subckt amplifier dp dn tail g vref nbias ncas vdd vss

* tail, equal to the nbias diode
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes. Their gate bias comes from a tap on R2a and never from g: a g-derived bias
* moves dp, and through Cc that pulls g further the same way
XMC1 g ncas dp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 d2 ncas dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load, two 24/8 in series a side (384 um2) with 0.1 V of degeneration: its offset share
* stays near 0.16 mV, and its Vsg plus the drop tracks M_out's at every corner
XMP1A g d2 m1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP1B m1 d2 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2A d2 d2 m2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2B m2 d2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRD1 vdd s1 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRD2 vdd s2 vss sky130_fd_pr__res_high_po w=0.35 l=180

* M_out, two units for both core branches
XMO1 vref g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 vref g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* indirect Miller capacitor, bottom plate on the quiet cascode source
XCC vref dp sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* g to vdd. The tail follows g through the bias mirror and reaches g at once on the dp side
* but late through the load diode on the dn side; that loop is positive with a gain near
* C(d2)/C(g), so g carries more capacitance than d2. It also holds M_out's Vsg on a vdd step.
XCG vdd g sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* estimated wire loads
Cw_g g vss 20f
Cw_d2 d2 vss 10f
Cw_s1 s1 vss 5f
Cw_s2 s2 vss 5f
Cw_vref vref vss 15f
.ends amplifier
