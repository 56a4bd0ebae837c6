* rein_centroid with 1 uA forced into VREF
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Ren vdd en 1k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

* 1 uA into VREF from 250 us to 300 us, after start-up has settled
Iforce 0 vref pwl(0 0 250u 0 250.01u 1u 300u 1u 300.01u 0)

.control
save v(vref) i(v.xload.viptat)
tran 20n 600u

* the node vector is also named vref, so the mean gets its own name
meas tran vref_final avg v(vref) from=590u to=600u
meas tran vref_before avg v(vref) from=240u to=250u
echo "vref = $&vref_final"
echo "vref_before = $&vref_before"

* while forced
meas tran vref_forced max v(vref) from=250u to=300u
meas tran iptat_forced avg i(v.xload.viptat) from=290u to=300u
let iptat_forced_ua = iptat_forced*1e6
echo "vref_forced = $&vref_forced"
echo "iptat_forced_ua = $&iptat_forced_ua"

* recovery, from the last sample after the removal outside 1% of the final value
let outside = (abs(v(vref) - vref_final) gt 0.01*vref_final) and (time ge 300u)
let force_recover_us = (vecmax(time*outside) - 300u)*1e6
if force_recover_us lt 0
  let force_recover_us = 0
end

if abs(vref_final - vref_nominal) lt 0.1*vref_nominal
  echo "force_recover_us = $&force_recover_us"
else
  echo "force: vref is more than 10% from nominal at the end, force_recover_us withheld"
end
.endc
.end
