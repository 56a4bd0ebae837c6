* res_fixture: the resistor array driven from vref, each string drawn down by a current sink.
* The kit's res_high_po has no voltage coefficient, so one current serves every temperature.
.subckt res_fixture vref va vb vc vss
Xdut vref va vb vb vc vtap vss res_array
Ia va vss dc 0.25u
Ic vc vss dc 0.25u
.ends res_fixture
