* rein_centroid output noise, 10 Hz to 100 kHz, from .noise
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10
Ren vdd en 1k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

.include nodeset.sp

.control
op
let vref_op = v(vref)
echo "vref = $&vref_op"

if abs(vref_op - vref_nominal) lt 0.1*vref_nominal
  noise v(vref) vsupply dec 20 10 100k 1
  setplot noise2
  let vn_uvrms = onoise_total*1e6
  echo "vn_uvrms = $&vn_uvrms"

  * datasheet curve, from the spectrum in the first noise plot
  setplot noise1
  wrdata noise_curve.txt onoise_spectrum
else
  echo "noise: vref is more than 10% from nominal, figure withheld"
end
.endc
.end
