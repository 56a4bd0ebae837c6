* Operating-point guesses for benches that instantiate rein_centroid as xdut. Without the
* start-up's nodes the solver can settle at the start-up trip (VREF near 0.8 V) at ss_cold.
.nodeset v(vref)={vref_nominal} v(xdut.xopen.va)=0.6 v(xdut.xopen.vb)=0.6 v(xdut.xopen.sa)=0.6 v(xdut.xopen.sb)=0.6 v(xdut.xopen.e1)=0.6 v(xdut.xopen.vr1)=0.6
+ v(xdut.xopen.vc)=0.55 v(xdut.xopen.e8)=0.55
+ v(xdut.xopen.g)={vdd-0.7}
+ v(xdut.xopen.xamp.d2)={vdd-0.7} v(xdut.xopen.dp)=0.35 v(xdut.xopen.dn)=0.35 v(xdut.xopen.tail)=0.2
+ v(xdut.xopen.kick)=0 v(xdut.xopen.kickb)={vdd} v(xdut.nbias)=0.55 v(xdut.xopen.xstart.k)={vdd-0.3}
* ks lies between the kick switch's two off devices, where only leakage holds it; from a bad
* guess it settled near 0.7 V and VREF read 0.25 mV high.
.nodeset v(xdut.xopen.xstart.ks)={vdd-0.03}
.include nodeset_dac.sp
