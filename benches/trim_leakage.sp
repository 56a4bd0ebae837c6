* rein_centroid VREF moved by the trim switches' junction leakage
.include ../cells/rein_centroid.sp
.include trim_leakage_reference.sp
.include nominal.sp
.csparam vref_nominal = {vref_nominal}
.include load.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Ren vdd en 1k

Xdut vdd 0 en vref iptat t0 t1 t2 t3 t4 t5 t6 rein_centroid
.include code.sp
Xload vref iptat 0 next_stage

* the same top level with junction-free switches and dummy, on its own supply
Vsupply_ref supply_ref 0 {vdd}
Rsupply_ref supply_ref vdd_ref 10
Ren_ref vdd_ref en_ref 1k
Xref vdd_ref 0 en_ref vref_ref iptat_ref t0 t1 t2 t3 t4 t5 t6 reference
Xload_ref vref_ref iptat_ref 0 next_stage

* the reference's step at this code, from the code next to it
Xstep vdd_ref 0 en_ref vref_step iptat_step u0 u1 u2 u3 u4 u5 u6 reference
Xload_step vref_step iptat_step 0 next_stage
.param step_code = {code < 127 ? code + 1 : code - 1}
.param step_bit0 = {floor(step_code/1) - 2*floor(step_code/2)}
.param step_bit1 = {floor(step_code/2) - 2*floor(step_code/4)}
.param step_bit2 = {floor(step_code/4) - 2*floor(step_code/8)}
.param step_bit3 = {floor(step_code/8) - 2*floor(step_code/16)}
.param step_bit4 = {floor(step_code/16) - 2*floor(step_code/32)}
.param step_bit5 = {floor(step_code/32) - 2*floor(step_code/64)}
.param step_bit6 = {floor(step_code/64) - 2*floor(step_code/128)}
Bu0 u0 0 V = {step_bit0}*v(vdd_ref)
Bu1 u1 0 V = {step_bit1}*v(vdd_ref)
Bu2 u2 0 V = {step_bit2}*v(vdd_ref)
Bu3 u3 0 V = {step_bit3}*v(vdd_ref)
Bu4 u4 0 V = {step_bit4}*v(vdd_ref)
Bu5 u5 0 V = {step_bit5}*v(vdd_ref)
Bu6 u6 0 V = {step_bit6}*v(vdd_ref)

.include nodeset.sp
.nodeset v(vref_ref)={vref_nominal} v(xref.xopen.va)=0.6 v(xref.xopen.vb)=0.6 v(xref.xopen.sa)=0.6
+ v(xref.xopen.sb)=0.6 v(xref.xopen.e1)=0.6 v(xref.xopen.vr1)=0.6 v(xref.xopen.vc)=0.55
+ v(xref.xopen.e8)=0.55 v(xref.xopen.g)={vdd-0.7} v(xref.xopen.xamp.d2)={vdd-0.7}
+ v(xref.xopen.dp)=0.35 v(xref.xopen.dn)=0.35 v(xref.xopen.tail)=0.2 v(xref.xopen.kick)=0
+ v(xref.xopen.kickb)={vdd} v(xref.nbias)=0.55 v(xref.xopen.xstart.k)={vdd-0.3}
+ v(vref_step)={vref_nominal} v(xstep.xopen.va)=0.6 v(xstep.xopen.vb)=0.6 v(xstep.xopen.sa)=0.6
+ v(xstep.xopen.sb)=0.6 v(xstep.xopen.e1)=0.6 v(xstep.xopen.vr1)=0.6 v(xstep.xopen.vc)=0.55
+ v(xstep.xopen.e8)=0.55 v(xstep.xopen.g)={vdd-0.7} v(xstep.xopen.xamp.d2)={vdd-0.7}
+ v(xstep.xopen.dp)=0.35 v(xstep.xopen.dn)=0.35 v(xstep.xopen.tail)=0.2 v(xstep.xopen.kick)=0
+ v(xstep.xopen.kickb)={vdd} v(xstep.nbias)=0.55 v(xstep.xopen.xstart.k)={vdd-0.3}
.csparam code_now = {code}

.control
save v(vref) v(vref_ref) v(vref_step)
op
let shift_uv = 1e6*(v(vref) - v(vref_ref))
let step_uv = 1e6*abs(v(vref_step) - v(vref_ref))
echo "vref = $&v(vref)"
echo "vref_ref = $&v(vref_ref)"
let on_branch = (abs(v(vref) - vref_nominal) lt 0.1*vref_nominal) & (abs(v(vref_ref) - vref_nominal) lt 0.1*vref_nominal) & (abs(v(vref_step) - vref_nominal) lt 0.1*vref_nominal)
if on_branch
  let leak_steps = abs(shift_uv)/step_uv
  echo "shift_uv = $&shift_uv"
  echo "step_uv = $&step_uv"
  echo "leak_steps = $&leak_steps"
else
  echo "trim_leakage: an operating point is off the operating branch, figures withheld"
end
.endc
.end
