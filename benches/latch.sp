* rein_centroid release from the latched state of a mirrored tail
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Ren vdd en 1k

Xdut vdd 0 en vref iptat rein_centroid
Xload vref iptat 0 next_stage

* Start where a mirrored tail could hold the first stage: g and the load's diode at ground,
* so M_out and the tail copy are fully on, the tail gates high and VREF near the supply.
* .ic takes no expressions, so the levels suit the lowest supply, 1.6 V.
.ic v(xdut.xopen.g)=0 v(xdut.xopen.xamp.d2)=0 v(vref)=1.6 v(xdut.nbias)=0.9
+ v(xdut.xopen.xmirror.nbd)=0.9 v(xdut.xopen.tail)=0 v(xdut.xopen.dp)=0 v(xdut.xopen.dn)=0

.control
save v(vref)
tran 20n 150u uic
meas tran vref_final avg v(vref) from=140u to=150u
echo "vref = $&vref_final"

* time until VREF last left 1% of nominal
let outside = abs(v(vref) - vref_nominal) gt 0.01*vref_nominal
let recover_us = vecmax(time*outside)*1e6
if abs(vref_final - vref_nominal) lt 0.01*vref_nominal
  echo "recover_us = $&recover_us"
else
  echo "latch: vref is more than 1% from nominal at the end, recover_us withheld"
end
.endc
.end
