* rein_centroid start-up from a supply ramp, with an external RC filter on VREF
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

* supply ramp, with EN tied to it through a source resistance, as in the start-up bench
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Ren vdd en 10k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

* external filter beside the next stage: rc_farads behind rc_ohms
.param rc_ohms = 10k
.param rc_farads = 3n
Rfilter vref filter {rc_ohms}
Cfilter filter 0 {rc_farads}

.control
save v(vref)
tran 100n 5m

wrdata vref_startup.txt v(vref)

meas tran vref_600us find v(vref) at=600u
meas tran vref_final avg v(vref) from=4.9m to=5m
echo "vref = $&vref_final"

* range over the last 500 us, which shows a relaxation that never settles
meas tran vref_late_min min v(vref) from=4.5m to=5m
meas tran vref_late_max max v(vref) from=4.5m to=5m

* Time to 1% of final from the end of the ramp, as in the start-up bench. It counts as reached
* only if VREF stays inside the band over the last 500 us and the final value is near nominal;
* otherwise the run ended first, or VREF never settles.
let outside = abs(v(vref) - vref_final) gt 0.01*vref_final
let last_out = vecmax(time*outside)
let near_nominal = abs(vref_final - vref_nominal) lt 0.01*vref_nominal
if (last_out lt 4.5m) and near_nominal
  let settle_us = (last_out - 10u)*1e6
  if settle_us lt 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
else
  echo "zout_startup: VREF is not within 1% of a final value near nominal by 4.5 ms, settle_us withheld"
end
.endc
.end
