* rein_centroid release from the latched state of a mirrored tail
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Ren vdd en 1k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

* Start where a mirrored tail could hold the first stage: g and the load's diode at ground,
* so M_out and the tail copy are fully on, the tail gates high and VREF near the supply.
* .ic takes no expressions, so the levels suit the lowest supply, 1.6 V. Without uic the
* operating point is solved with these nodes held and the transient releases them at t = 0.
* With uic every other node, the supply among them, started at 0 V, and the first saved point
* already had g at 1 V and d2 near VDD, which is no latch.
.ic v(xdut.xopen.g)=0 v(xdut.xopen.xamp.d2)=0 v(vref)=1.6 v(xdut.nbias)=0.9
+ v(xdut.xopen.xmirror.nbd)=0.9 v(xdut.xopen.tail)=0 v(xdut.xopen.dp)=0 v(xdut.xopen.dn)=0

.control
save v(vref) v(xdut.xopen.g) v(xdut.xopen.xamp.d2) v(xdut.nbias) v(xdut.xopen.xmirror.nbd)
+ v(xdut.xopen.tail) v(xdut.xopen.dp) v(xdut.xopen.dn)
* read at 500 us, where VREF has settled after the release
tran 50n 500u
meas tran vref_final avg v(vref) from=490u to=500u
echo "vref = $&vref_final"

* the held nodes at t = 0, and their largest distance from the .ic levels
let start_vref = v(vref)[0]
let start_g = v(xdut.xopen.g)[0]
let start_d2 = v(xdut.xopen.xamp.d2)[0]
let start_nbias = v(xdut.nbias)[0]
let start_nbd = v(xdut.xopen.xmirror.nbd)[0]
let start_tail = v(xdut.xopen.tail)[0]
let start_dp = v(xdut.xopen.dp)[0]
let start_dn = v(xdut.xopen.dn)[0]
compose start_offset values 0 0 0 0 0 0 0 0
let start_offset[0] = abs(start_vref - 1.6)
let start_offset[1] = abs(start_g)
let start_offset[2] = abs(start_d2)
let start_offset[3] = abs(start_nbias - 0.9)
let start_offset[4] = abs(start_nbd - 0.9)
let start_offset[5] = abs(start_tail)
let start_offset[6] = abs(start_dp)
let start_offset[7] = abs(start_dn)
let start_offset_mv = vecmax(start_offset)*1e3
echo "start_vref = $&start_vref"
echo "start_g = $&start_g"
echo "start_d2 = $&start_d2"
echo "start_nbias = $&start_nbias"
echo "start_nbd = $&start_nbd"
echo "start_tail = $&start_tail"
echo "start_dp = $&start_dp"
echo "start_dn = $&start_dn"
echo "start_offset_mv = $&start_offset_mv"

* time until VREF last left 1% of nominal
let outside = abs(v(vref) - vref_nominal) gt 0.01*vref_nominal
let recover_us = vecmax(time*outside)*1e6
if (abs(vref_final - vref_nominal) lt 0.01*vref_nominal) and (start_offset_mv lt 1)
  echo "recover_us = $&recover_us"
else
  echo "latch: vref is more than 1% from nominal at the end, or the run did not start latched, recover_us withheld"
end
.endc
.end
