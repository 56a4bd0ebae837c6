* The line bench's known circuit with its output misnamed, so v(vref) does not exist
.param vdd = 1.8
.param vref_nominal = 1.24
.csparam vref_nominal = {vref_nominal}

Vsupply vdd 0 {vdd}
Bout out 0 V = 1.24 + 0.05*(V(vdd) - 1.6)
Rload out 0 100k
