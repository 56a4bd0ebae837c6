* ptat_mirror: copies of M_out for the PTAT output and for the first-stage tail
.subckt ptat_mirror g kick kickb nbias iptat vdd vss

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

* tail bias: six M_out units over one degeneration resistor into a diode that the tail
* copies three times, about 0.5 uA at 27 C
* The tail copies g, so more tail current pulls g down, which raises the tail again. With plain
* mirrors the exponential laws of the load diode and of this copy cancel, and that loop's DC
* gain came out at 0.83 to 1.02 over the corners. The resistor drops about 90 mV at 27 C and
* takes it to 0.54 to 0.79, and nbias reaches the tail through a 4 kHz low-pass that keeps the
* rest of the loop out of the main loop's band up to four times the specified load.
XMPB1 nbd g sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit, six so that each runs deeper in weak inversion
XMPB2 nbd g sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPB3 nbd g sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPB4 nbd g sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPB5 nbd g sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XMPB6 nbd g sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit
XRS vdd sb vss sky130_fd_pr__res_high_po w=0.35 l=180  $ one filter unit, 166 kOhm
XMNB nbd nbd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit, weak inversion at 0.5 uA

* While the start-up kicks, two plain M_out units join the copy and a bypass shorts the
* low-pass, so the tail comes up with the core. The degenerated copy alone charged XCF too
* slowly at -40 C, and the starved first stage let VREF run to the supply after the kick.
* Shorting the degeneration instead left the tail several times too strong at ff_hot, and one
* plain unit let VREF peak 15% high at ff, -40 C with high R and C.
XMSR sk kickb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, on while kicking
XMPK1 nbd g sk vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit, the copy of the design before degeneration
XMPK2 nbd g sk vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ M_out unit

* low-pass, 24 units in series
XRF1 nbd nf1 vss sky130_fd_pr__res_high_po w=0.35 l=180  $ 4 MOhm with XCF, a pole near 4 kHz; 1 MOhm left 30 deg at 24 pF and ff_hot
XRF2 nf1 nf2 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF3 nf2 nf3 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF4 nf3 nf4 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF5 nf4 nf5 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF6 nf5 nf6 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF7 nf6 nf7 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF8 nf7 nf8 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF9 nf8 nf9 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF10 nf9 nf10 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF11 nf10 nf11 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF12 nf11 nf12 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF13 nf12 nf13 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF14 nf13 nf14 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF15 nf14 nf15 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF16 nf15 nf16 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF17 nf16 nf17 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF18 nf17 nf18 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF19 nf18 nf19 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF20 nf19 nf20 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF21 nf20 nf21 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF22 nf21 nf22 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF23 nf22 nf23 vss sky130_fd_pr__res_high_po w=0.35 l=180
XRF24 nf23 nbias vss sky130_fd_pr__res_high_po w=0.35 l=180
XCF nbias vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 10 pF
XMSW nbd kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bypass while kicking

* latch release
* With g near ground the copy runs at its limit, and nbias, left high, holds the first stage
* latched and then pulls VREF low while it decays: the latch bench at sf and -40 C took 125 us.
* XMPL ties nbias to nbd only while g is a threshold below nbias. In operation g sits 0.19 V or
* more above nbias (ss and sf at -40 C). The well is on nbias because on VDD it barely turns on.
XMPL nbd g nbias nbias sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for drive with g near 0.2 V; w=1 gave 98 us

* estimated wire loads
Cw_iptat iptat vss 10f
Cw_nbd nbd vss 5f
Cw_sb sb vss 5f
Cw_sk sk vss 3f
Cw_nbias nbias vss 10f  $ with XMPL's well
.ends ptat_mirror
