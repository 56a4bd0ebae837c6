* startup: replica-limited kick on g while vref is low; en low holds g at vdd and discharges vref
.subckt startup vref g kick2 kickb en vdd vss

* enable inverter
XMPE enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ logic only, smallest safe bin
XMNE enb en vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ logic only, smallest safe bin

* sense inverter on vref
* The load is a fixed current (gate on vss), not a PMOS on vref: at ss, -40 C and 1.6 V a PMOS
* on vref cuts off near 0.6 V and would hold the trip there whatever the NMOS size.
XMPS1 kick vss ps vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ two l=20 in series: 0.17 to 0.6 uA at final vref
XMPS2 ps vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ second half of the load
XMNS1 kick vref ns vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ weak pair sets the trip near 0.8 to 0.95 V
XMNS2 ns vref vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ second half of the sense stack

* switch and sink drives
* kick2 is the sink drive and has a high threshold, so on release the switch opens before the
* sink lets go. With the sink on kick itself it fades first, the replica lifts g, and the part
* parks at the trip at 125 C. kick2 and kickb are also ports: while the kick lasts, kick2
* shorts the tail-bias low-pass and holds the first stage's load, and kickb adds plain units
* to the tail-bias copy.
XMPB kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plain inverter
XMNB kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=2 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ plain inverter
XMPC kick2 kickb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong pull-up for the high threshold
XMNC kick2 kickb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ weak pull-down for the high threshold

* kick current into the replica
XMNK1 k kick2 n1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ three l=20 in series; a fourth made the kick too slow at ss and -40 C
XMNK2 n1 kick2 n2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ part of the sink stack
XMNKE n2 en vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ enable gate, last of the stack

* replica of M_out, switched onto g while kicking
* The replica sets g, so M_out carries a copy of the sink current and vref rises from below.
XMKD k k vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal to M_out, so M_out copies the sink 1:1
* The switch is two long lvt devices in series: one short lvt switch leaked 12 nA into g at
* ff and 125 C, an amplifier offset of 1.3 mV and 17 mV off VREF.
XMKS g kickb ks vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, still on with g near 1 V at ss and 1.6 V
XMKT ks kickb k vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second half of the switch stack
* At sf and -40 C the lvt PMOS threshold sits 0.15 V higher and the stack's bodies are on VDD,
* so with g near 0.76 V it passed only nanoamps and M_out kicked with no more than its final
* current. The NMOS closes the switch there. Its gate is kick, which falls before kickb rises,
* so it opens first at release.
XMKU g kick k vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in operation, with kick near 0 V

* disable: g to vdd, vref discharged
XMPU g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ holds g against leakage only
XMND vref enb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ empties 6.5 pF in well under 1 us

* estimated wire loads
Cw_kick kick vss 5f
Cw_kickb kickb vss 3f
Cw_kick2 kick2 vss 3f
Cw_enb enb vss 5f
Cw_k k vss 5f
Cw_ks ks vss 2f
.ends startup
