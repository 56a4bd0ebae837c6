* amplifier: cascoded NMOS first stage with degenerated PMOS load, PMOS output device M_out
.subckt amplifier dp dn tail g vref ncas vdd vss

* tail resistor, 1.4 uA at tt (0.9 to 1.6 uA over the corners). A tail mirrored from g
* closed a positive loop through the slow load diode, so the tail current comes from the
* input common mode instead. It also cannot outgrow the load when g is pulled low.
XRT tail vss vss sky130_fd_pr__res_high_po w=0.35 l=150  $ about 148 kOhm, 1.4 uA from 0.2 V of tail at tt

* cascodes on the R2a tap, 4/1 keeps 1/gm near 65k at the Miller node
XMC1 g ncas dp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short, so 1/gm at the Miller node stays low
XMC2 d2 ncas dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMC1

* load, two 24/8 in series a side (384 um2) over RD: offset share near 0.15 mV, and d2
* stays within 0.2 V of g at every corner
XMP1A g d2 m1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ lvt keeps d2 and g above 0.6 V at ss, -40 C, 1.6 V
XMP1B m1 d2 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ second half of the 24/16 load
XMP2A d2 d2 m2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ diode side, equal to XMP1A
XMP2B m2 d2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ second half of the diode side
XRD1 vdd s1 vss sky130_fd_pr__res_high_po w=0.35 l=180  $ 167 kOhm, 0.1 V at 0.6 uA
XRD2 vdd s2 vss sky130_fd_pr__res_high_po w=0.35 l=180  $ equal to XRD1

* M_out, two 1/4 units for both core branches
XMO1 vref g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit of every PTAT copy, 0.24 uA at 27 C
XMO2 vref g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second unit, one per core branch

* indirect Miller capacitor into the cascode source, about 3 pF for a 40 to 75 kHz UGB.
* g carries no added capacitance, because the output pole falls as g grows.
XCC vref dp sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ 3 pF

* estimated wire loads
Cw_g g vss 20f
Cw_d2 d2 vss 10f
Cw_s1 s1 vss 5f
Cw_s2 s2 vss 5f
Cw_vref vref vss 15f
.ends amplifier
