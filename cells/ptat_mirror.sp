* ptat_mirror: copies of M_out for the PTAT output and for the first-stage tail
.subckt ptat_mirror g kick nbias iptat vdd vss

* ten M_out units against M_out's two, 2.5 uA at 27 C. Units of one width only, because
* the narrow lvt PMOS has a Vth some 40 mV lower than a wide one
XMPI1 iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPI2 iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPI3 iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPI4 iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPI5 iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPI6 iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPI7 iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPI8 iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPI9 iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPI10 iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit

* tail bias, two M_out units into a diode that the tail copies three times
XMPB1 nbd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPB2 nbd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMNB nbd nbd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit, weak inversion at 0.5 uA

* The tail copies g, so more tail current pulls g down, which raises the tail again. The
* mirror load answers that only after its slow d2 pole, so nbias reaches the tail through a
* 16 kHz low-pass that keeps this loop well under one at every frequency. The start-up kick
* shorts the low-pass, so the tail comes up with the core.
XRF1 nbd nf1 vss sky130_fd_pr__res_high_po w=0.35 l=180  $ six units, 1 MOhm
XRF2 nf1 nf2 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF3 nf2 nf3 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF4 nf3 nf4 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF5 nf4 nf5 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF6 nf5 nbias vss sky130_fd_pr__res_high_po w=0.35 l=180
XCF nbias vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 10 pF
XMSW nbd kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bypass while kicking

* estimated wire loads
Cw_iptat iptat vss 10f
Cw_nbd nbd vss 5f
Cw_nbias nbias vss 10f
.ends ptat_mirror
