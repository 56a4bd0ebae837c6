* rein_centroid test procedure: trim at 27 C and 1.8 V, then VREF from -40 to 125 C at the code found
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

* On the tester the first read comes 1 ms after the supply ramp ends. At 27 C and 1.8 V,
* VREF is within 0.01% of its DC value 196 us (ff) to 292 us (ss) after the ramp, and 301 us
* at worst over ten mismatch samples at ss (operating.sp), so the wait has a margin of three.
* The reads below are DC operating points, which stand for those settled readings.

* The target sits 0.186% above nominal, which centres the typical part's box about nominal.
* Trimmed to nominal itself, the part at tt spans +0.04 to -0.35% from -40 to 125 C, because
* VREF(T) peaks near 45 C and is lowest at -40 C. Run at tt without mismatch, the box is
* centred between codes 67 (+0.186/-0.247%) and 68 (+0.269/-0.197%), where the 27 C reading
* is 0.186% above nominal by interpolation.
.param centre_pct = 0.186
.csparam centre_pct = {centre_pct}

Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Ren vdd en 1k

* trim bits, 0 or 1 on the sources and the supply's level on the pins
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Vbit6 bit6 0 1
Bt0 t0 0 V = v(vdd)*v(bit0)
Bt1 t1 0 V = v(vdd)*v(bit1)
Bt2 t2 0 V = v(vdd)*v(bit2)
Bt3 t3 0 V = v(vdd)*v(bit3)
Bt4 t4 0 V = v(vdd)*v(bit4)
Bt5 t5 0 V = v(vdd)*v(bit5)
Bt6 t6 0 V = v(vdd)*v(bit6)

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
Xload vref iptat 0 next_stage

.include nodeset.sp

* ks lies between the kick switch's two off devices. Left to the previous solution it can
* settle near 0.7 V, below g, where no leakage path could hold it, and VREF then reads
* 0.25 to 0.27 mV high.
.nodeset v(xdut.xopen.xstart.ks)={vdd-0.03}

.control
save v(vref) v(xdut.xopen.g) v(xdut.xopen.xstart.ks)

* A failed read must end the search. ngspice's default fallback, a 10 us transient from zero,
* would hand back an unsettled VREF as if it were a reading.
optran 1 1 1 0 10u 0

* These vectors live in the const plot, so every later plot sees and updates them. Readings
* are kept in uV from nominal, so they keep their digits when printed.
let target = 1e4*vref_nominal*centre_pct
let code = 64
let phase = 0
let searching = 1
let failed = 0
let reading = 0
let previous = 0
let reading_64 = 0
let reading_60 = 0
let step = 0
let moved = 0
let best_code = 64
let best_error = 0
let direction = 1
let bit = 0
let weight = 1
let index = 0
let vref_read = 0
let vt = vector(34)
let point = 0
let celsius = 0
let attempt = 0
let landed = 0
let nudge = 0
let on_branch = 1

* readings at 64, 60 and 68, a first guess from the step, then one code at a time
while searching
  let index = 0
  let weight = 1
  while index lt 7
    let bit = floor(code/weight) - 2*floor(code/(2*weight))
    alter vbit$&index dc = $&bit
    let index = index + 1
    let weight = 2*weight
  end
  let previous = reading
  let reading = 1e12
  op
  let reading = 1e6*(v(vref) - vref_nominal)

  * a failed op leaves the sentinel; the start-up trip sits near 0.8 V
  if reading gt 1e11
    echo "trim_procedure: the operating point at code $&code failed, figures withheld"
    let failed = 1
    let searching = 0
  else
    if (abs(reading) gt 1e5*vref_nominal) | (v(xdut.xopen.xstart.ks) lt v(xdut.xopen.g))
      echo "trim_procedure: the reading at code $&code is off the operating branch, figures withheld"
      let failed = 1
      let searching = 0
    end
  end

  if searching
    echo "trim_procedure: code $&code reads $&reading uV from nominal"
    if phase eq 0
      let reading_64 = reading
      let code = 60
      let phase = 1
    else
      if phase eq 1
        let reading_60 = reading
        let code = 68
        let phase = 2
      else
        if phase eq 2
          let step = (reading - reading_60)/8
          if (step lt 300) | (step gt 2000)
            echo "trim_procedure: step estimate of $&step uV is outside 300 to 2000 uV, figures withheld"
            let failed = 1
            let searching = 0
          else
            let code = 64 + floor((target - reading_64)/step + 0.5)
            let code = (code gt 0)*code
            let code = code - (code gt 127)*(code - 127)
            let phase = 3
          end
        else
          if phase eq 3
            let best_code = code
            let best_error = reading - target
            let direction = 1 - 2*(best_error gt 0)
            let phase = 4
          else
            * each move must take VREF the expected way by a step or so
            let moved = direction*(reading - previous)/step
            if (moved lt 0.25) | (moved gt 2)
              echo "trim_procedure: one code moved vref by $&moved steps, figures withheld"
              let failed = 1
              let searching = 0
            else
              if abs(reading - target) lt abs(best_error)
                let best_code = code
                let best_error = reading - target
              else
                let searching = 0
              end
            end
          end
          if searching
            let code = best_code + direction
            if (code lt 0) | (code gt 127)
              let searching = 0
            end
          end
        end
      end
    end
  end
end

if failed eq 0
  * back to the code found
  let code = best_code
  let index = 0
  let weight = 1
  while index lt 7
    let bit = floor(code/weight) - 2*floor(code/(2*weight))
    alter vbit$&index dc = $&bit
    let index = index + 1
    let weight = 2*weight
  end
  let vref_read = vref_nominal + 1e-6*(target + best_error)

  * VREF every 5 C from -40 to 125 C, each point its own operating point. The curve bends
  * hardest near 115 C (15 uV/C2 at ss_cold), where 5 C steps can miss an extreme by 0.05 mV
  * at most, and both ends are points.
  * From the nodesets, ngspice lands about one point in 400 on the start-up trip (0.84 to
  * 0.87 V) or a false solution near 1.1 V, decided by its path and not by the circuit. Such a
  * point is solved again 0.01 C and then 0.02 C either side, which moves VREF by under 1 uV.
  * A failed point falls back on the transient here, so that the retry can still run.
  optran 1 1 1 100n 10u 0
  let point = 0
  while point lt 34
    let attempt = 0
    let landed = 0
    while (attempt lt 5) & (landed eq 0)
      let nudge = 0.01*floor((attempt + 1)/2)*(2*(attempt - 2*floor(attempt/2)) - 1)
      let celsius = -40 + 5*point + nudge
      option temp = $&celsius
      op
      let vt[point] = v(vref)
      let landed = (abs(vt[point] - vref_read) lt 0.02*vref_nominal) & (v(xdut.xopen.xstart.ks) gt v(xdut.xopen.g))
      let attempt = attempt + 1
    end
    if attempt gt 1
      echo "trim_procedure: the point at $&celsius C took $&attempt attempts"
    end
    let on_branch = on_branch & landed
    let point = point + 1
  end

  let points = length(vt)
  let vref_high = vecmax(vt)
  let vref_low = vecmin(vt)
  let d2 = vt[2,points-1] - 2*vt[1,points-2] + vt[0,points-3]
  let d2_max_mv = 1e3*vecmax(abs(d2))

  * the curve must pass through the 27 C reading, between its points at 25 and 30 C
  let vref_27 = vt[13] + 0.4*(vt[14] - vt[13])
  let mismatch_uv = 1e6*abs(vref_27 - vref_read)

  if on_branch & (d2_max_mv lt 1) & (mismatch_uv lt 50)
    let trim_error_pct = 1e-4*best_error/vref_nominal
    let trim_error_abs_pct = abs(trim_error_pct)
    let box_high_pct = 100*(vref_high - vref_nominal)/vref_nominal
    let box_low_pct = 100*(vref_low - vref_nominal)/vref_nominal
    let box_pct = max(abs(box_high_pct), abs(box_low_pct))
    echo "code_found = $&best_code"
    echo "step_uv = $&step"
    echo "trim_error_pct = $&trim_error_pct"
    echo "trim_error_abs_pct = $&trim_error_abs_pct"
    echo "box_high_pct = $&box_high_pct"
    echo "box_low_pct = $&box_low_pct"
    echo "box_pct = $&box_pct"
  else
    echo "trim_procedure: VREF(T) at code $&best_code left the operating branch (second difference $&d2_max_mv mV, $&mismatch_uv uV from the 27 C reading), figures withheld"
  end
end
.endc
.end
