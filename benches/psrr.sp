* rein_centroid supply rejection at 1 and 10 kHz
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

* ac ripple on the supply, behind its source resistance
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10
Ren vdd en 1k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

.include nodeset.sp

.control
save v(vref) v(vdd)
op
let vref_op = v(vref)
echo "vref = $&vref_op"

* the ac result means something only on the operating branch
if abs(vref_op - vref_nominal) lt 0.1*vref_nominal
  ac dec 20 100 1meg
  let rejection = -db(v(vref)/v(vdd))
  meas ac psrr_db find rejection at=10k
  meas ac psrr_1k_db find rejection at=1k
  echo "psrr_db = $&psrr_db"
  echo "psrr_1k_db = $&psrr_1k_db"

  * datasheet curve
  wrdata psrr_curve.txt rejection
else
  echo "psrr: vref is more than 10% from nominal, figure withheld"
end
.endc
.end
