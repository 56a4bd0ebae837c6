* ptat_mirror: copies of M_out for the amplifier bias and the PTAT output
.subckt ptat_mirror g nbias iptat vdd vss

* bias leg, five M_out units into the nbias diode. RB drops 0.4 V at 1.2 uA and leaves the
* copy in saturation, but caps the leg near 2.5 times nominal when g is pulled low, so the
* tail can never outrun the degenerated load and latch the first stage
XMPN1 x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN2 x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN3 x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN4 x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN5 x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB x nbias vss sky130_fd_pr__res_high_po w=0.35 l=360

* RB and this gate capacitance low-pass the bias leg, so the tail loop has no gain left
* where the main loop runs out
XCX1 vss x vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCX2 vss x vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

XMN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PTAT output, 10.4 M_out units
XMPI iptat g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.4 l=4 ad=3.02 as=3.02 pd=21.38 ps=21.38

* estimated wire loads
Cw_x x vss 5f
Cw_nbias nbias vss 10f
Cw_iptat iptat vss 10f
.ends ptat_mirror
