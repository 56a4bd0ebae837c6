* pnp_array delta Vbe at 8:1 density against VT ln 8
Xdut e1 e8 0 pnp_array

* equal PTAT emitter currents from the supply, 0.25 uA at 27 C, each with the
* 1 GOhm output resistance of a cascoded mirror
Vsupply vdd 0 {vdd}
.param ibias = 0.25u
Bbias1 vdd e1 I = {ibias}*(temper + 273.15)/300.15
Bbias8 vdd e8 I = {ibias}*(temper + 273.15)/300.15
Rsource1 vdd e1 1G
Rsource8 vdd e8 1G

* thermal voltage at the simulated temperature
Bvt vt 0 V = 8.617333e-5*(temper + 273.15)

.control
save v(e1) v(e8) v(vt)
op
let vbe1 = v(e1)
let vbe8 = v(e8)
let dvbe = vbe1 - vbe8
let ideal = v(vt)*ln(8)
echo "vbe1 = $&vbe1"
echo "vbe8 = $&vbe8"

* both emitters must sit at a forward-biased Vbe, else the array is dead or open
let valid = (vbe1 gt 0.2) & (vbe1 lt 1.0) & (vbe8 gt 0.2) & (vbe8 lt 1.0) & (dvbe gt 0)
if valid
  let dvbe_mv = 1e3*dvbe
  let dvbe_error_pct = 100*(dvbe/ideal - 1)
  echo "dvbe_mv = $&dvbe_mv"
  echo "dvbe_error_pct = $&dvbe_error_pct"
else
  echo "pnp_array_dvbe: an emitter is off its forward Vbe, figure withheld"
end
.endc
.end
