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

* VREF is within 0.01% of its DC value only 200 to 270 us after the ramp, because the tail
* bias comes through a 4 kHz low-pass, so the figures are read 480 us after it
tran 100n 500u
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
else
  echo "operating: the transient or the operating point is off the operating branch, settled_pct withheld"
end
.endc
.end
