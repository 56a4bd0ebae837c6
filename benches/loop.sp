* rein_centroid loop gain by Middlebrook injection at the amplifier output
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Ren vdd en 1k

* The probe sits between the amplifier's own output (M_out drain and Cc, node vamp) and
* the rest of the VREF net (core, 6 pF, next stage), so the Miller loop stays on one side.
Xdut vdd 0 en vref vamp vamp nb nb iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid_open
.include code.sp
Vinj vref vamp dc 0 ac 1
Iinj 0 vref dc 0 ac 0
Xload vref iptat 0 next_stage

.include nodeset_open.sp

.control
save v(vref) v(vamp) i(vinj)
op
let vref_op = v(vref)
echo "vref = $&vref_op"

if abs(vref_op - vref_nominal) lt 0.1*vref_nominal
  * voltage injection
  ac dec 40 10 100meg
  let tv = -v(vamp)/v(vref)

  * current injection
  * i(vinj) is the injected current's share into the amplifier side and 1 - i(vinj) its
  * share into the load, both leaving vref, so their ratio takes no minus sign. With one,
  * the formula reads a loop gain of -5 to -10 dB on a passive network.
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 10 100meg
  let ti = i(vinj)/(1 - i(vinj))

  let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  meas ac ugb_hz when loop_db=0 fall=1
  meas ac phase_at_ugb find loop_deg when loop_db=0 fall=1
  meas ac dc_gain_db find loop_db at=10
  let pm_deg = 180 + phase_at_ugb
  echo "pm_deg = $&pm_deg"

  * lowest phase from 10 Hz up to the crossover, where a dip toward -180 degrees would make
  * the loop conditionally stable
  let below_ugb = real(frequency) le ugb_hz
  let phase_below = loop_deg*below_ugb + 1000*(1 - below_ugb)
  let min_phase_deg = vecmin(phase_below)
  echo "min_phase_deg = $&min_phase_deg"

  * gain margin: the gain where the phase first passes -180 degrees, or any larger gain past
  * it. The mask is checked first, because a failed meas keeps its old value.
  let past_180 = loop_deg lt -180
  if vecmax(past_180) gt 0
    meas ac gain_at_180 find loop_db when loop_deg=-180 cross=1
    let gain_past_180 = loop_db*past_180 - 1000*(1 - past_180)
    let worst_gain = vecmax(gain_past_180)
    if gain_at_180 gt worst_gain
      let worst_gain = gain_at_180
    end
    let gain_margin_db = -worst_gain
    echo "gain_margin_db = $&gain_margin_db"
  else
    echo "loop: phase never passes -180 deg, gain margin withheld"
  end

  * datasheet curve
  wrdata loop_curve.txt loop_db loop_deg
else
  echo "loop: vref is more than 10% from nominal, figure withheld"
end
.endc
.end
