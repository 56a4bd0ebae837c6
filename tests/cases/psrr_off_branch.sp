* The psrr bench's known circuit with VREF at the start-up trip, 0.8 V
.param vref_nominal = 1.24
.csparam vref_nominal = {vref_nominal}

Vsupply vdd 0 dc 1.8 ac 1
Vbase base 0 0.8
Rbase base vref 1k
Csupply vdd vref 159.155p
