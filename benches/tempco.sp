* rein_centroid VREF over temperature, -40 to 125 C
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Ren vdd en 1k

Xdut vdd 0 en vref iptat rein_centroid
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

* every point of the sweep must sit on the operating branch
let valid = (abs(vref_min - vref_nominal) lt 0.1*vref_nominal) & (abs(vref_max - vref_nominal) lt 0.1*vref_nominal)
if valid
  let tc_ppm = 1e6*(vref_max - vref_min)/(vref_nominal*165)
  echo "tc_ppm = $&tc_ppm"
else
  echo "tempco: vref left the 10% band around nominal, figure withheld"
end
.endc
.end
