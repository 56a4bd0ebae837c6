* Recorded nominal VREF: the operating bench at tt, 27 C and 1.8 V, with the PNP array, the
* resistor array and the input quad extracted from their layouts. Every bench reads this line.
* Recorded again when the switch that cuts XMP1 off g during the kick moved VREF by -0.8 mV.
.param vref_nominal = 1.240411
