* rein_centroid operating point from a supply ramp
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

* supply and enable through their source impedances
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Ren vdd en 1k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

.include nodeset.sp
.csparam vdd_level = {vdd}

.control
save v(vref) v(xdut.xopen.sa) v(xdut.xopen.sb) i(v.xload.viptat) i(vsupply)

* made before any analysis, in the const plot, so the transient's plot sees the DC value too
let vref_dc = 0

* VREF is within 0.01% of its DC value only 200 to 300 us after the ramp (settle_0p01_us),
* because the tail bias comes through a 4 kHz low-pass, so the figures are read 480 us after it
tran 100n 500u
set tran_plot = $curplot
meas tran vref_final avg v(vref) from=490u to=500u
meas tran iptat_a avg i(v.xload.viptat) from=490u to=500u
meas tran idd_a avg i(vsupply) from=490u to=500u
meas tran sa_v avg v(xdut.xopen.sa) from=490u to=500u
meas tran sb_v avg v(xdut.xopen.sb) from=490u to=500u
echo "vref = $&vref_final"
let valid = abs(vref_final - vref_nominal) lt 0.1*vref_nominal
if valid
  let vref_dev_pct = 100*(vref_final - vref_nominal)/vref_nominal
  let iptat_ua = iptat_a*1e6
  let idd_ua = -idd_a*1e6
  let vos_mv = (sa_v - sb_v)*1e3
  echo "vref_dev_pct = $&vref_dev_pct"
  echo "iptat_ua = $&iptat_ua"
  echo "idd_ua = $&idd_ua"
  echo "vos_mv = $&vos_mv"
else
  echo "operating: vref is more than 10% from nominal, figures withheld"
end

* settled check: the DC operating point at the same supply and temperature
set vref_transient = "$&vref_final"
set transient_valid = "$&valid"
alter @vsupply[pwl] = [ 0 $&vdd_level 10u $&vdd_level ]
op
let vref_dc = v(vref)
echo "vref_dc = $&vref_dc"
if $transient_valid and (abs(vref_dc - vref_nominal) lt 0.1*vref_nominal)
  let settled_pct = 100*($vref_transient - vref_dc)/vref_dc
  echo "settled_pct = $&settled_pct"

  * settling after the ramp, from the last sample outside each band to the next one
  setplot $tran_plot
  let error = abs(v(vref) - vref_dc)/vref_dc
  let points = length(error)
  let index = vector(points)
  let band = 1e-3
  let last = vecmax((error gt band)*index)
  if last lt points - 1
    let settle_0p1_us = 1e6*(time[last] + (time[last + 1] - time[last])*(error[last] - band)/(error[last] - error[last + 1]) - 10e-6)
    echo "settle_0p1_us = $&settle_0p1_us"
  else
    echo "operating: vref is not within 0.1% of its DC value at the end of the run"
  end
  let band = 1e-4
  let last = vecmax((error gt band)*index)
  if last lt points - 1
    let settle_0p01_us = 1e6*(time[last] + (time[last + 1] - time[last])*(error[last] - band)/(error[last] - error[last + 1]) - 10e-6)
    echo "settle_0p01_us = $&settle_0p01_us"
  else
    echo "operating: vref is not within 0.01% of its DC value at the end of the run"
  end
else
  echo "operating: the transient or the operating point is off the operating branch, settled_pct and settling withheld"
end
.endc
.end
