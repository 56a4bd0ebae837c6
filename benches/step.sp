* rein_centroid load steps of 50 nA into and out of VREF
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

* Supply ramp as in the start-up bench, so the steps meet the state that power-up leaves. An
* operating point would lean on the nodeset guesses, without which it can settle at the start-up
* trip at ss_cold.
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Ren vdd en 1k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

* Four 10 ns edges 200 us apart, the first at 250 us: 50 nA into VREF, off, 50 nA out of VREF,
* off. VREF moves by under 0.2 uV from 200 us to 250 us at ss_cold, the slowest corner, and is
* within 1e-6 of its final value 120 us after any step at every corner, so each hold ends settled.
Iload 0 vref pwl(0 0 250u 0 250.01u 50n 450u 50n 450.01u 0 650u 0 650.01u -50n 850u -50n 850.01u 0)

.control
save v(vref)
tran 20n 1050u

* meas keeps seven significant digits, so the steps are read from the deviation from nominal,
* which leaves them nanovolts of resolution where VREF itself would leave a microvolt
let deviation = v(vref) - vref_nominal
meas tran settled avg deviation from=240u to=250u
meas tran before avg deviation from=190u to=200u
let vref_settled = vref_nominal + settled
let drift_uv = (settled - before)*1e6
echo "vref = $&vref_settled"
echo "drift_uv = $&drift_uv"

* each step against the mean of the last 10 us of its hold, 20 us after the edge
compose edges values 250u 450u 650u 850u
compose excursion_mv values 0 0 0 0
compose error_pct values 0 0 0 0
let k = 0
repeat 4
  let start = edges[k]
  let stop = start + 200u
  let final_from = stop - 10u
  let probe = start + 20u
  meas tran final avg deviation from=$&final_from to=$&stop
  meas tran probed find deviation at=$&probe
  let inside = (time ge start) and (time lt stop)
  let excursion_mv[k] = vecmax(abs(deviation - final)*inside)*1e3
  let error_pct[k] = 100*abs(probed - final)/(vref_nominal + final)
  let k = k + 1
end

let into_on_mv = excursion_mv[0]
let into_off_mv = excursion_mv[1]
let out_on_mv = excursion_mv[2]
let out_off_mv = excursion_mv[3]
let into_on_error_pct = error_pct[0]
let into_off_error_pct = error_pct[1]
let out_on_error_pct = error_pct[2]
let out_off_error_pct = error_pct[3]
let step_excursion_mv = vecmax(excursion_mv)
let step_settle_error_pct = vecmax(error_pct)

if abs(vref_settled - vref_nominal) lt 0.1*vref_nominal
  echo "into_on_mv = $&into_on_mv"
  echo "into_off_mv = $&into_off_mv"
  echo "out_on_mv = $&out_on_mv"
  echo "out_off_mv = $&out_off_mv"
  echo "into_on_error_pct = $&into_on_error_pct"
  echo "into_off_error_pct = $&into_off_error_pct"
  echo "out_on_error_pct = $&out_on_error_pct"
  echo "out_off_error_pct = $&out_off_error_pct"
  echo "step_excursion_mv = $&step_excursion_mv"
  echo "step_settle_error_pct = $&step_settle_error_pct"
else
  echo "step: vref is more than 10% from nominal, step figures withheld"
end
.endc
.end
