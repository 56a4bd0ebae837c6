* rein_centroid closed-loop output impedance at VREF, next stage in place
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

* 1 A of ac current into VREF, so v(vref) reads Zout in ohms
Iout 0 vref dc 0 ac 1

.include nodeset.sp

.control
save v(vref)
op
let vref_op = v(vref)
echo "vref = $&vref_op"

if abs(vref_op - vref_nominal) lt 0.1*vref_nominal
  ac dec 100 1 10meg
  let zre = real(v(vref))
  let zmag = mag(v(vref))
  let f = real(frequency)

  * most negative real part, and where it is
  let zre_min = vecmin(zre)
  let zout_re_min_kohm = zre_min/1e3
  let at_min = vecmax(f*(zre eq zre_min))
  echo "zout_re_min_kohm = $&zout_re_min_kohm"
  echo "zout_re_min_hz = $&at_min"
  let zout_peak_kohm = vecmax(zmag)/1e3
  echo "zout_peak_kohm = $&zout_peak_kohm"

  * Bands where the real part is negative, counted on the samples. The edges come from meas,
  * which interpolates, and only once the mask says they exist, because a failed meas keeps
  * its old value.
  let points = length(zre)
  let negative = zre lt 0
  let bands = negative[0]
  let k = 1
  while k lt points
    if negative[k] gt negative[k - 1]
      let bands = bands + 1
    end
    let k = k + 1
  end
  echo "zout_negative_bands = $&bands"
  if bands gt 0
    if negative[0] gt 0
      echo "zout: the real part is negative at the lowest frequency, band edges withheld"
    else
      if negative[points - 1] gt 0
        echo "zout: the real part is negative at the highest frequency, band edges withheld"
      else
        meas ac zout_neg_from_hz when zre=0 fall=1
        meas ac zout_neg_to_hz when zre=0 rise=last
      end
    end
  end

  * datasheet curve: frequency, real part and magnitude in ohms
  wrdata zout_curve.txt zre zmag
else
  echo "zout: vref is more than 10% from nominal, figures withheld"
end
.endc
.end
