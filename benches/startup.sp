* rein_centroid start-up from a supply ramp
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

* supply ramp, with EN tied to it through a source resistance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Ren vdd en 10k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

.control
save v(vref) v(vdd) v(xdut.xopen.kick) v(xdut.xopen.sa) v(xdut.xopen.sb)
* VREF is within 0.01% of its DC value only 200 to 270 us after the ramp, because the tail
* bias comes through a 4 kHz low-pass, so the final value is read 480 us after it
tran 50n 500u

wrdata vref_startup.txt v(vref)

* the node vector is also named vref, so the mean gets its own name
meas tran vref_final avg v(vref) from=490u to=500u
echo "vref = $&vref_final"

* overshoot above the final value after the kick lets go
meas tran vref_peak max v(vref) from=10u to=500u
let overshoot_pct = 100*(vref_peak - vref_final)/vref_final

* settling, from the last sample outside 1% of the final value
let outside = abs(v(vref) - vref_final) gt 0.01*vref_final
let last_out = vecmax(time*outside)
let settle_us = (last_out - 10u)*1e6
if settle_us lt 0
  let settle_us = 0
end

* release, the last time the kick drive was high
let kicking = v(xdut.xopen.kick) gt 0.5*v(vdd)
let release = vecmax(time*kicking)
if release gt 499u
  let release = 499u
end
let release_us = release*1e6
let error = v(xdut.xopen.sa) - v(xdut.xopen.sb)
meas tran release_vref find v(vref) at=$&release
meas tran release_error find error at=$&release
let release_error_mv = release_error*1e3
echo "release_us = $&release_us"
echo "release_error_mv = $&release_error_mv"

if abs(vref_final - vref_nominal) lt 0.1*vref_nominal
  echo "settle_us = $&settle_us"
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "startup: vref is more than 10% from nominal, settle_us and overshoot_pct withheld"
end
.endc
.end
