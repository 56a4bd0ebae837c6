* rein_centroid tail bias loop, broken at the tail gates
.include ../cells/rein_centroid.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Ren vdd en 1k

* The tail gates draw no current and the 10 pF filter drives them, so a voltage injection
* between the filter output (nbias) and the gates (nbamp) reads the loop alone.
Xdut vdd 0 en vref vref vref nbias nbamp iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid_open
.include code.sp
Vinj nbamp nbias dc 0 ac 1
Xload vref iptat 0 next_stage

.include nodeset_open.sp

.control
save v(vref) v(nbias) v(nbamp)
op
let vref_op = v(vref)
echo "vref = $&vref_op"

if abs(vref_op - vref_nominal) lt 0.1*vref_nominal
  ac dec 40 1 100meg
  let loop_db = db(v(nbias)/v(nbamp))
  meas ac peak_db max loop_db
  let tail_margin_db = -peak_db
  echo "tail_margin_db = $&tail_margin_db"
else
  echo "tail_loop: vref is more than 10% from nominal, figure withheld"
end
.endc
.end
