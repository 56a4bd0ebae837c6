* Known VREF(T) for the tempco bench's check: a parabola of 1.24 V at 27 C, peaking at 42.5 C,
* 4.8 mV down at either end of -40 to 125 C. Its second difference at 5 C steps is 0.035 mV.
.param vref_nominal = 1.24
.csparam vref_nominal = {vref_nominal}

Bref vref 0 V = 1.24 + 7e-7*((27 - 42.5)^2 - (temper - 42.5)^2)
Rload vref 0 100k
