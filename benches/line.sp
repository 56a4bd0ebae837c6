* rein_centroid line regulation, settled VREF at 1.6 and 2.0 V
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

.include nodeset.sp

.control
save v(vref)

* each end of the supply range gets its own operating point, with the nodesets taken at that supply
alterparam vdd = 1.6
reset
op
let vref_low = v(vref)
set low_plot = $curplot
echo "vref_1v6 = $&vref_low"

alterparam vdd = 2.0
reset
op
let vref_high = v(vref)
let vref_low = {$low_plot}.vref_low
echo "vref_2v0 = $&vref_high"

* the start-up trip is a DC solution too, so both points must sit near nominal
let low_valid = abs(vref_low - vref_nominal) lt 0.1*vref_nominal
let high_valid = abs(vref_high - vref_nominal) lt 0.1*vref_nominal
if low_valid & high_valid
  let line_pct = 100*abs(vref_high - vref_low)/vref_low
  echo "line_pct = $&line_pct"
else
  echo "line: vref is more than 10% from nominal at one end, figure withheld"
end
.endc
.end
