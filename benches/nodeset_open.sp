* Operating-point guesses for benches that instantiate rein_centroid_open as xdut: those of
* nodeset.sp one level up, without nbias and the replica node k.
.nodeset v(vref)={vref_nominal} v(xdut.va)=0.6 v(xdut.vb)=0.6 v(xdut.sa)=0.6 v(xdut.sb)=0.6 v(xdut.e1)=0.6 v(xdut.vr1)=0.6
+ v(xdut.vc)=0.55 v(xdut.e8)=0.55
+ v(xdut.g)={vdd-0.7}
+ v(xdut.xamp.d2)={vdd-0.7} v(xdut.dp)=0.35 v(xdut.dn)=0.35 v(xdut.tail)=0.2
+ v(xdut.kick)=0 v(xdut.kickb)={vdd}
.include nodeset_dac_open.sp
