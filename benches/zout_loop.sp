* rein_centroid loop gain by Middlebrook injection and a closed-loop kick, with an external RC filter on VREF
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

* external filter beside the next stage: rc_farads behind rc_ohms
.param rc_ohms = 10k
.param rc_farads = 3n
Rfilter vref filter {rc_ohms}
Cfilter filter 0 {rc_farads}

* kick for the transient only: 50 nA into VREF at 20 us
Ikick 0 vref dc 0 pwl(0 0 20u 0 20.01u 50n)

.include nodeset_open.sp

.control
save v(vref) v(vamp) i(vinj)
op
let vref_op = v(vref)
echo "vref = $&vref_op"

if abs(vref_op - vref_nominal) lt 0.1*vref_nominal
  * voltage injection
  ac dec 40 1 100meg
  let tv = -v(vamp)/v(vref)

  * current injection, as in the loop bench
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 1 100meg
  let ti = i(vinj)/(1 - i(vinj))

  let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let f = real(frequency)

  * With the filter the open loop can hold right-half-plane poles, and then the phase climbs
  * through +180 degrees. The margins are therefore read as distances from the critical point:
  * at every 0 dB crossing, the phase's distance from the nearest odd multiple of 180 degrees,
  * and at every crossing of such a multiple, the gain's distance from 0 dB. Whether the loop is
  * stable at all is read from the kick below.
  let points = length(loop_db)
  let unity_crossings = 0
  let phase_crossings = 0
  let pm_deg = 1000
  let gm_db = 1000
  let k = 1
  while k lt points
    let g0 = loop_db[k - 1]
    let g1 = loop_db[k]
    let p0 = loop_deg[k - 1]
    let p1 = loop_deg[k]
    if (g0 ge 0) ne (g1 ge 0)
      let share = g0/(g0 - g1)
      let phase = p0 + share*(p1 - p0)
      let wrapped = phase - 360*floor((phase + 180)/360)
      let margin = 180 - abs(wrapped)
      if margin lt pm_deg
        let pm_deg = margin
        let ugb_hz = f[k - 1] + share*(f[k] - f[k - 1])
      end
      let unity_crossings = unity_crossings + 1
    end
    let n0 = floor((p0 + 180)/360)
    let n1 = floor((p1 + 180)/360)
    if n0 ne n1
      let upper = n0
      if n1 gt n0
        let upper = n1
      end
      let level = 360*upper - 180
      let share = (level - p0)/(p1 - p0)
      let margin = abs(g0 + share*(g1 - g0))
      if margin lt gm_db
        let gm_db = margin
      end
      let phase_crossings = phase_crossings + 1
    end
    let k = k + 1
  end
  echo "unity_crossings = $&unity_crossings"
  echo "phase_crossings = $&phase_crossings"
  if unity_crossings gt 0
    echo "ugb_hz = $&ugb_hz"
    echo "pm_deg = $&pm_deg"
  else
    echo "zout_loop: the loop gain never crosses 0 dB, phase margin withheld"
  end
  if phase_crossings gt 0
    echo "gm_db = $&gm_db"
  else
    echo "zout_loop: the phase never crosses an odd multiple of 180 degrees, gain margin withheld"
  end

  * datasheet curve
  wrdata loop_curve.txt loop_db loop_deg

  * Closed-loop kick: the peak-to-peak of VREF 100 to 500 us and 1100 to 1500 us after the
  * step. A ringing that grows or holds is an unstable loop, whatever the margins say. With
  * 3 nF on 10 Ohm VREF relaxes with a period near 540 us at tt, so each window is longer.
  alter vinj acmag=0
  alter iinj acmag=0
  tran 20n 1520u
  let deviation = v(vref) - vref_nominal
  wrdata vref_kick.txt deviation
  meas tran ring_early_v pp deviation from=120u to=520u
  meas tran ring_late_v pp deviation from=1120u to=1520u
  let ring_early_uv = ring_early_v*1e6
  let ring_late_uv = ring_late_v*1e6
  echo "ring_early_uv = $&ring_early_uv"
  echo "ring_late_uv = $&ring_late_uv"
  if ring_early_v gt 0
    let ring_decay = ring_late_v/ring_early_v
    echo "ring_decay = $&ring_decay"
  else
    echo "zout_loop: VREF does not move after the kick, ring_decay withheld"
  end
else
  echo "zout_loop: vref is more than 10% from nominal, figures withheld"
end
.endc
.end
