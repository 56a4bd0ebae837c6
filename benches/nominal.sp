* recorded nominal VREF, tt at 27 C and 1.8 V; benches and the model read this line
.param vref_nominal = 1.2400
