* rein_centroid re-enable after a short disable, supply up
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

* supply ramp, then EN low from 100 us to 110 us through its source resistance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Venable enable 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0 110u 0 110.1u {vdd})
Ren enable en 10k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

.control
save v(vref) v(vdd) v(xdut.xopen.g) i(vsupply)
* read 490 us after the enable edge, where VREF has settled (the tail bias's 4 kHz low-pass
* keeps it 0.01% away for 200 to 270 us)
tran 50n 600u

* shutdown, just before EN rises
meas tran off_vref find v(vref) at=109.9u
meas tran off_vdd find v(vdd) at=109.9u
meas tran off_g find v(xdut.xopen.g) at=109.9u
meas tran off_idd avg i(vsupply) from=108u to=109.9u
let off_g_drop = abs(off_vdd - off_g)
let off_idd_ua = -off_idd*1e6
echo "off_vref = $&off_vref"
echo "off_g_drop = $&off_g_drop"
echo "off_idd_ua = $&off_idd_ua"

* the node vector is also named vref, so the mean gets its own name
meas tran vref_final avg v(vref) from=590u to=600u
echo "vref = $&vref_final"

* overshoot above the final value after the EN edge
meas tran vref_peak max v(vref) from=110.05u to=600u
let overshoot_pct = 100*(vref_peak - vref_final)/vref_final

* settling from the EN edge, from the last sample outside 1% of the final value
let outside = abs(v(vref) - vref_final) gt 0.01*vref_final
let last_out = vecmax(time*outside)
let settle_us = (last_out - 110.05u)*1e6
if settle_us lt 0
  let settle_us = 0
end

* Shutdown limits: VREF and the g drop within 20 mV, and 0.1 uA of supply current, which is
* under the smallest branch that can stay on (a core or start-up leg carries 0.15 uA or more).
let shut = (off_vref lt 0.02) and (off_g_drop lt 0.02) and (off_idd_ua lt 0.1)
let valid = abs(vref_final - vref_nominal) lt 0.1*vref_nominal
if shut and valid
  echo "settle_us = $&settle_us"
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "enable: no clean shutdown or vref more than 10% from nominal, settle_us and overshoot_pct withheld"
end
.endc
.end
