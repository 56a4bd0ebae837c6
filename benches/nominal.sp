* Recorded nominal VREF: the operating bench at tt, 27 C and 1.8 V, with the PNP array, the
* resistor array and the input quad extracted from their layouts. Every bench reads this line.
.param vref_nominal = 1.241773
