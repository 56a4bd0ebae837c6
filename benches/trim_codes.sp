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

* Each code starts from the one before, outward from the reset code's operating point; a small
* offset keeps floor() off the integers.
op
let vref_op = v(vref)
set vref_64 = "$&vref_op"
dc vcode 64.25 0.25 -1
set down = $curplot
dc vcode 64.25 127.25 1
set up = $curplot
let vt = vector(128)
let idd = vector(128)
let code_index = 0
while code_index lt 128
  if code_index lt 65
    let vt[code_index] = {$down}.v(vref)[64 - code_index]
    let idd[code_index] = -{$down}.i(vsupply)[64 - code_index]
  else
    let vt[code_index] = {$up}.v(vref)[code_index - 64]
    let idd[code_index] = -{$up}.i(vsupply)[code_index - 64]
  end
  let code_index = code_index + 1
end
set sweep = $curplot

* Where Newton fails from the code before, ngspice solves the point from scratch, and that can
* land on the start-up trip (VREF near 0.8 V) or leave a node that only leakage holds, such as
* the start-up's ks, where it does not belong. A code off the band is read again 490 us after a
* supply ramp, as the operating bench reads it. A code next to a step outside a quarter to four
* times the mean step is solved again from the operating-point guesses, where there are eight
* such steps or fewer; more than that is a pattern of the DAC's, not a solver's slip, and stands.
* A real fault in the DAC keeps its steps through both.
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

let steps = vt[1,127] - vt[0,126]
let typical = (vt[127] - vt[0])/127
let odd_steps = 127*mean((steps lt 0.25*typical) | (steps gt 4*typical))
let code_index = 1
while (code_index lt 128) & (odd_steps le 8)
  let step = vt[code_index] - vt[code_index - 1]
  if (step lt 0.25*typical) | (step gt 4*typical)
    let first = code_index - 1
    while first le code_index
      let retry = first + 0.25
      alter vcode dc = $&retry
      op
      set vref_retry = "$&v(vref)"
      set idd_drawn = "$&i(vsupply)"
      setplot $sweep
      if abs($vref_retry - vref_nominal) lt 0.1*vref_nominal
        let vt[first] = $vref_retry
        let idd[first] = -$idd_drawn
      end
      echo "trim_codes: code $&first solved again from the guesses"
      let first = first + 1
    end
  end
  let code_index = code_index + 1
end

* the codes' VREF on a code axis, for the model and the plots
setplot new
let code = vector(128) + 0.25
let vref_code = {$sweep}.vt
setscale code
wrdata trim_codes.txt vref_code
setplot $sweep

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
