* Known loop for the measure of benches/miller_loop.sp: a 10 kHz high-pass from the probe's
* vcc side into an inverting amplifier of gain 100 with a pole at 100 kHz, and a 100 kOhm
* output resistance into 1 pF at vref, with 100 kOhm at vcc across it. The loop gain is
* T(s) = 100 (s/z) / ((1 + s/z)(1 + s/p1)) Z / (100k + Z), z at 10 kHz and Z = 100 kOhm || 1 pF,
* and VREF sits at 1.24 V.
.param vref_nominal = 1.24
.csparam vref_nominal = {vref_nominal}

* high-pass, behind a buffer. vcc carries 100 kOhm to a 1.24 V source, as much as vref does,
* so that both injections count in the result.
Esense s 0 vcc 0 1
Rsense vcc bias 100k
Vbias bias 0 dc 1.24
Cin s h 15.9154943n
Rin h 0 1k

* gain stage with its pole
Egain e1 0 h 0 -100
R1 e1 n1 1k
C1 n1 0 1.59154943n

* output, offset so that VREF settles at 1.24 V
Ebuf e2 0 n1 0 1
Voffset e3 e2 dc 1.24
Rout e3 vref 100k
CL vref 0 1p

* probe
Vinj vcc vref dc 0 ac 1
Iinj 0 vcc dc 0 ac 0
