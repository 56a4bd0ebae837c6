* res_array ratio: R2a and R2b against 11 R1, at the core's branch current

* VREF from the amplifier's output, through its output resistance
Vref drive 0 dc 1.24
Rdrive drive vref 1k

Xdut vref va b_top b_bot vc vtap 0 res_array

* R2b's bottom to R1's top through an ammeter, as the top level joins them while there is no trim
Vb b_top b_bot dc 0

* each string drawn down by a sink with a finite output resistance, in place of the PNPs.
* The ammeters read the current that really flows; R2b and R1 carry the same one, through Vb.
Va va sink_a dc 0
Ia sink_a 0 dc 0.25u
Rsink_a sink_a 0 100meg
Vc vc sink_c dc 0
Ic sink_c 0 dc 0.25u
Rsink_c sink_c 0 100meg

.control
save v(vref) v(va) v(b_top) v(b_bot) v(vc) i(Va) i(Vb) i(Vc)
op
let v2a = v(vref) - v(va)
let v2b = v(vref) - v(b_top)
let v1 = v(b_bot) - v(vc)
let ia = i(Va)
let ib = i(Vb)
let ic = i(Vc)

* A broken or shorted string leaves the sinks starved or the drops out of range, so the
* figure is withheld rather than printed as a ratio of nonsense.
let live = (ia gt 0.2u) and (ia lt 0.3u) and (ib gt 0.2u) and (ib lt 0.3u) and (ic gt 0.2u) and (ic lt 0.3u)
let sane = (v2a gt 0.1) and (v2b gt 0.1) and (v1 gt 0.01) and (v(vc) gt 0)
if live and sane
  let ratio_a = (v2a/ia)/(v1/ic)
  let ratio_b = (v2b/ib)/(v1/ic)
  let error_a = abs(100*(ratio_a/11 - 1))
  let error_b = abs(100*(ratio_b/11 - 1))
  let ratio_error_pct = error_a
  if error_b gt error_a
    let ratio_error_pct = error_b
  end
  echo "ratio_a = $&ratio_a"
  echo "ratio_b = $&ratio_b"
  echo "ratio_error_pct = $&ratio_error_pct"
else
  echo "res_array_ratio: a string carries no current or drops out of range, ratio_error_pct withheld"
end
.endc
.end
