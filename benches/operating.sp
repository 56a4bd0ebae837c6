* rein_centroid operating point from a supply ramp
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

* supply and enable through their source impedances
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Ren vdd en 1k

Xdut vdd 0 en vref iptat rein_centroid
Xload vref iptat 0 next_stage

.control
save v(vref) v(xdut.xopen.va) v(xdut.xopen.vb) i(v.xload.viptat) i(vsupply)
tran 20n 150u
meas tran vref avg v(vref) from=140u to=150u
meas tran iptat_a avg i(v.xload.viptat) from=140u to=150u
meas tran idd_a avg i(vsupply) from=140u to=150u
meas tran va_v avg v(xdut.xopen.va) from=140u to=150u
meas tran vb_v avg v(xdut.xopen.vb) from=140u to=150u
echo "vref = $&vref"
let valid = abs(vref - vref_nominal) lt 0.1*vref_nominal
if valid
  let vref_dev_pct = 100*(vref - vref_nominal)/vref_nominal
  let iptat_ua = iptat_a*1e6
  let idd_ua = -idd_a*1e6
  let vos_mv = (va_v - vb_v)*1e3
  echo "vref_dev_pct = $&vref_dev_pct"
  echo "iptat_ua = $&iptat_ua"
  echo "idd_ua = $&idd_ua"
  echo "vos_mv = $&vos_mv"
else
  echo "operating: vref is more than 10% from nominal, figures withheld"
end
.endc
.end
