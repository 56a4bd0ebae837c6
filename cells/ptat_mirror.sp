* ptat_mirror: PTAT output, a copy of M_out
.subckt ptat_mirror g iptat vdd vss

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

* estimated wire loads
Cw_iptat iptat vss 10f
.ends ptat_mirror
