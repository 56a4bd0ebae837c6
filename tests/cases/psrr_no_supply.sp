* The psrr bench's known circuit with its supply node misnamed, so v(vdd) does not exist
.param vref_nominal = 1.24
.csparam vref_nominal = {vref_nominal}

Vsupply supply 0 dc 1.8 ac 1
Vbase base 0 1.24
Rbase base vref 1k
Csupply supply vref 159.155p
