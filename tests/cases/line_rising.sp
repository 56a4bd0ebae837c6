* Known line regulation: VREF is 1.24 V at 1.6 V and rises 50 mV/V, 1.26 V at 2.0 V
.param vdd = 1.8
.param vref_nominal = 1.24
.csparam vref_nominal = {vref_nominal}

Vsupply vdd 0 {vdd}
Bref vref 0 V = 1.24 + 0.05*(V(vdd) - 1.6)
Rload vref 0 100k
