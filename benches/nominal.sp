* Recorded nominal VREF: the operating bench at tt, 27 C and 1.8 V, on the schematic until
* the core is drawn and extracted. Every bench reads this line.
.param vref_nominal = 1.24222
