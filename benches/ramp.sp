* rein_centroid start-up from a slow supply ramp
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

* 1 ms supply ramp, with EN tied to it through a source resistance
Vsupply supply 0 pwl(0 0 1m {vdd})
Rsupply supply vdd 10
Ren vdd en 10k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

.control
save v(vref) v(vdd)
tran 100n 1.4m

* final value, 300 us after the ramp ends
meas tran vref_final avg v(vref) from=1.3m to=1.4m
echo "vref = $&vref_final"

* overshoot above the final value, anywhere during or after the ramp
meas tran vref_peak max v(vref) from=0 to=1.4m
let overshoot_pct = 100*(vref_peak - vref_final)/vref_final

if abs(vref_final - vref_nominal) lt 0.1*vref_nominal
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "ramp: vref is more than 10% from nominal, overshoot_pct withheld"
end
.endc
.end
