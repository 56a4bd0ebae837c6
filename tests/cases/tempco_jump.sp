* Known VREF(T) for the tempco bench's check: the clean parabola of tempco_clean.sp, with VREF
* 15 mV lower from 95 C on, as a sweep that lost its branch would give. Every point stays inside
* 10% of nominal.
.param vref_nominal = 1.24
.csparam vref_nominal = {vref_nominal}

Bref vref 0 V = 1.24 + 7e-7*((27 - 42.5)^2 - (temper - 42.5)^2) - (temper > 92.5 ? 0.015 : 0)
Rload vref 0 100k
