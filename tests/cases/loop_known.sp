* Known loop for the Middlebrook measure of benches/loop.sp: an inverting amplifier of gain 100
* with poles at 1 kHz and 100 kHz, a 100 kOhm output resistance into 10 pF (a third pole at
* 159 kHz), and the probe between its output vamp and the load vref. The loop gain is
* T(s) = 100 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), and VREF sits at 1.24 V.
.param vref_nominal = 1.24
.csparam vref_nominal = {vref_nominal}

* first pole
Ein e1 0 vref 0 -1
R1 e1 n1 1k
C1 n1 0 159.154943n

* second pole
Ebuf e2 0 n1 0 1
R2 e2 n2 1k
C2 n2 0 1.59154943n

* gain stage, offset so that VREF settles at 1.24 V
Eout e3 0 n2 0 100
Voffset e4 e3 dc 125.24
Rout e4 vamp 100k

* probe and load
Vinj vref vamp dc 0 ac 1
Iinj 0 vref dc 0 ac 0
CL vref 0 10p
