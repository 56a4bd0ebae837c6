* Recorded nominal VREF: the operating bench at tt, 27 C and 1.8 V, with the PNP array, the
* resistor array and the input quad extracted from their layouts. Every bench reads this line.
* Taken from the settled reading, 490 us after the supply ramp; the earlier reading at 150 us
* sat 1.4 mV low, on the tail bias's slow approach. Taken again after the start-up switch XMKP
* moved into its own well (-10 uV), and again with the trim DAC in place at code 64 (-0.445 mV).
.param vref_nominal = 1.241332
