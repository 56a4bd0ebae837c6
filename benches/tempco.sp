* rein_centroid VREF over temperature, -40 to 125 C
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

* start the sweep on the operating branch; the start-up keeps the zero state out of reach
.include nodeset.sp

.control
save v(vref)
dc temp -40 125 5
wrdata vref_temp.txt v(vref)
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
meas dc vref_27 find v(vref) at=27
echo "vref = $&vref_27"
meas dc vref_125 find v(vref) at=125
meas dc vref_m40 find v(vref) at=-40
echo "vref_125 = $&vref_125"
echo "vref_m40 = $&vref_m40"

* largest second difference along the sweep
let vt = v(vref)
let points = length(vt)
let d2 = vt[2,points-1] - 2*vt[1,points-2] + vt[0,points-3]
let d2_max_mv = 1e3*vecmax(abs(d2))
echo "d2_max_mv = $&d2_max_mv"

* every point of the sweep must sit on the operating branch. A limit of 1 mV on the second
* difference is eight times that of the clean curves (0.123 mV at 5 C steps, the ss_cold kink
* near 85 C) and a fifteenth of a 15 mV jump, which shows in it at full height.
let in_band = (abs(vref_min - vref_nominal) lt 0.1*vref_nominal) & (abs(vref_max - vref_nominal) lt 0.1*vref_nominal)
let smooth = d2_max_mv lt 1
if in_band
  if smooth
    let tc_ppm = 1e6*(vref_max - vref_min)/(vref_nominal*165)
    echo "tc_ppm = $&tc_ppm"
  else
    echo "tempco: vref jumps between sweep points (second difference over 1 mV), figure withheld"
  end
else
  echo "tempco: vref left the 10% band around nominal, figure withheld"
end
.endc
.end
