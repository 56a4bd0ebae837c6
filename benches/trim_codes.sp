* rein_centroid VREF at every trim code, 0 to 127
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

* DC analyses see {vdd}; a code read again starts from the ramp
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Ren vdd en 1k

* the code as one swept source, split into bits at the supply's levels
Vcode code 0 64
Bt0 t0 0 V = v(vdd)*(floor(v(code)/1) - 2*floor(v(code)/2))
Bt1 t1 0 V = v(vdd)*(floor(v(code)/2) - 2*floor(v(code)/4))
Bt2 t2 0 V = v(vdd)*(floor(v(code)/4) - 2*floor(v(code)/8))
Bt3 t3 0 V = v(vdd)*(floor(v(code)/8) - 2*floor(v(code)/16))
Bt4 t4 0 V = v(vdd)*(floor(v(code)/16) - 2*floor(v(code)/32))
Bt5 t5 0 V = v(vdd)*(floor(v(code)/32) - 2*floor(v(code)/64))
Bt6 t6 0 V = v(vdd)*(floor(v(code)/64) - 2*floor(v(code)/128))

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
Xload vref iptat 0 next_stage

.include nodeset.sp

.control
save v(vref) i(vsupply)

* each code starts from the one before; a small offset keeps floor() off the integers
op
let vref_op = v(vref)
set vref_64 = "$&vref_op"
dc vcode 0.25 127.25 1
let vt = v(vref)
let idd = -i(vsupply)

* Where Newton fails from the code before, ngspice solves the point from scratch, and at ss and
* -40 C that can land on the start-up trip (VREF near 0.8 V). Such a code is read again 490 us
* after a supply ramp, as the operating bench reads it.
set sweep = $curplot
let code_index = 0
while code_index lt 128
  if abs(vt[code_index] - vref_nominal) gt 0.1*vref_nominal
    let retry = code_index + 0.25
    alter vcode dc = $&retry
    tran 100n 500u
    meas tran vref_retry avg v(vref) from=490u to=500u
    meas tran idd_retry avg i(vsupply) from=490u to=500u
    let idd_drawn = -idd_retry
    set vref_retry = "$&vref_retry"
    set idd_drawn = "$&idd_drawn"
    setplot $sweep
    let vt[code_index] = $vref_retry
    let idd[code_index] = $idd_drawn
    echo "trim_codes: code $&code_index read again after a supply ramp"
  end
  let code_index = code_index + 1
end
wrdata trim_codes.txt vt

let in_band = (vecmin(vt) gt 0.9*vref_nominal) & (vecmax(vt) lt 1.1*vref_nominal) & (abs($vref_64 - vt[64]) lt 1e-4)
if in_band
  let steps = vt[1,127] - vt[0,126]
  let range_low_pct = 100*(vt[0] - vt[64])/vref_nominal
  let range_high_pct = 100*(vt[127] - vt[64])/vref_nominal
  let step_max_pct = 100*vecmax(steps)/vref_nominal
  let step_min_uv = 1e6*vecmin(steps)
  let step_mean_uv = 1e6*(vt[127] - vt[0])/127
  let idd_0_ua = 1e6*idd[0]
  let idd_64_ua = 1e6*idd[64]
  let idd_127_ua = 1e6*idd[127]
  echo "range_low_pct = $&range_low_pct"
  echo "range_high_pct = $&range_high_pct"
  echo "step_max_pct = $&step_max_pct"
  echo "step_min_uv = $&step_min_uv"
  echo "step_mean_uv = $&step_mean_uv"
  echo "idd_0_ua = $&idd_0_ua"
  echo "idd_64_ua = $&idd_64_ua"
  echo "idd_127_ua = $&idd_127_ua"
else
  echo "trim_codes: the sweep left the operating branch or disagrees with the code-64 operating point, figures withheld"
end
.endc
.end
