* VREF on the operating branch at 1.6 V and at the start-up trip, 0.8 V, at 2.0 V
.param vdd = 1.8
.param vref_nominal = 1.24
.csparam vref_nominal = {vref_nominal}

Vsupply vdd 0 {vdd}
Bref vref 0 V = V(vdd) > 1.8 ? 0.8 : 1.24
Rload vref 0 100k
