* rein_centroid with a resistor from VREF to a source at nominal VREF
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

* the resistor, switched in at 250 us after start-up has settled
.param load_ohms = 10k
Vnominal nominal 0 {vref_nominal}
Vconnect connect 0 pwl(0 0 250u 0 250.01u 1)
.model contact sw vt=0.5 vh=0.1 ron=1 roff=1e12
Sconnect vref tie connect 0 contact
Rload tie nominal {load_ohms}

.control
save v(vref) i(v.xload.viptat) i(vnominal)
tran 20n 3250u

* the node vector is also named vref, so the mean gets its own name
meas tran vref_free avg v(vref) from=240u to=250u
meas tran iptat_free avg i(v.xload.viptat) from=240u to=250u
let iptat_ua = iptat_free*1e6
echo "vref = $&vref_free"
echo "iptat_ua = $&iptat_ua"

* With 50 kOhm the part falls into a relaxation oscillation, off for most of a period near 1 ms
* and then a burst of IPTAT, so the last 2 ms are given as their range and mean.
meas tran vref_on avg v(vref) from=1250u to=3250u
meas tran vref_on_min min v(vref) from=1250u to=3250u
meas tran vref_on_max max v(vref) from=1250u to=3250u
meas tran iptat_on avg i(v.xload.viptat) from=1250u to=3250u
meas tran iptat_on_min min i(v.xload.viptat) from=1250u to=3250u
meas tran iptat_on_max max i(v.xload.viptat) from=1250u to=3250u
meas tran inflow avg i(vnominal) from=1250u to=3250u
let low_mv = (vref_nominal - vref_on)*1e3
let iptat_on_ua = iptat_on*1e6
let iptat_on_min_ua = iptat_on_min*1e6
let iptat_on_max_ua = iptat_on_max*1e6
let inflow_ua = -inflow*1e6

if abs(vref_free - vref_nominal) lt 0.1*vref_nominal
  echo "low_mv = $&low_mv"
  echo "iptat_on_ua = $&iptat_on_ua"
  echo "iptat_on_min_ua = $&iptat_on_min_ua"
  echo "iptat_on_max_ua = $&iptat_on_max_ua"
  echo "inflow_ua = $&inflow_ua"
else
  echo "force_resistor: vref is more than 10% from nominal before the resistor, figures withheld"
end
.endc
.end
