* next-stage load shared by the benches: 6 pF MIM filter and a MOS gate on vref,
* an NMOS diode on iptat through the ammeter Viptat
.param filter_pf = 6
.subckt next_stage vref iptat vss
XCF vref vss sky130_fd_pr__cap_mim_m3_1 w={54.5*sqrt(filter_pf/6)} l={54.5*sqrt(filter_pf/6)}
XMG vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Viptat iptat idiode 0
XMD idiode idiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends next_stage
