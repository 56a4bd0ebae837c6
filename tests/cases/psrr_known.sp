* Known supply rejection for the psrr bench: VREF sits at 1.24 V behind 1 kOhm and sees the
* supply through a capacitor with a 1 MHz corner, so it rejects 60 dB at 1 kHz and 40 dB at 10 kHz.
.param vref_nominal = 1.24
.csparam vref_nominal = {vref_nominal}

Vsupply vdd 0 dc 1.8 ac 1
Vbase base 0 1.24
Rbase base vref 1k
Csupply vdd vref 159.155p
