* rein_centroid Miller loop, broken at the top plate of the Miller capacitor
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Ren vdd en 1k

* The probe sits between M_out's drain, which stays on the VREF net, and the top plate of
* the Miller capacitor (node vcc), so the main loop stays closed while the local loop
* through Cc, the cascode, g and M_out is read.
Xdut vdd 0 en vref vref vcc nb nb iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid_open
.include code.sp
Vinj vcc vref dc 0 ac 1
Iinj 0 vcc dc 0 ac 0
Xload vref iptat 0 next_stage

.include nodeset_open.sp

.control
save v(vref) v(vcc) i(vinj)
op
let vref_op = v(vref)
echo "vref = $&vref_op"

if abs(vref_op - vref_nominal) lt 0.1*vref_nominal
  * voltage injection
  ac dec 40 10 100meg
  let tv = -v(vref)/v(vcc)

  * current injection
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 10 100meg
  * both shares of the injected current leave vcc, so the ratio takes no minus sign
  let ti = i(vinj)/(1 - i(vinj))

  let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  * The loop gain is zero at DC, rises above one where Cc takes over and falls again at
  * the local loop's bandwidth. With the capacitor open the main loop is unstable, so the
  * margin is the smaller distance from 180 degrees at the two unity-gain crossings.
  meas ac rise_hz when loop_db=0 rise=1
  meas ac fall_hz when loop_db=0 fall=1
  meas ac phase_rise find loop_deg when loop_db=0 rise=1
  meas ac phase_fall find loop_deg when loop_db=0 fall=1
  let wrap_rise = phase_rise - 360*floor((phase_rise + 180)/360)
  let wrap_fall = phase_fall - 360*floor((phase_fall + 180)/360)
  let margin_rise = 180 - abs(wrap_rise)
  let margin_fall = 180 - abs(wrap_fall)
  let miller_margin_deg = margin_fall
  if margin_rise lt margin_fall
    let miller_margin_deg = margin_rise
  end
  echo "miller_margin_deg = $&miller_margin_deg"
else
  echo "miller_loop: vref is more than 10% from nominal, figure withheld"
end
.endc
.end
