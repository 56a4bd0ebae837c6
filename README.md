# rein-centroid

rein-centroid is a Kuijk bandgap reference for a SKY130 power-management chip. It gives a VREF of about 1.24 V to the chip's LDO and buck error amplifiers and its brown-out comparator, and a 2.5 uA PTAT bias current. It runs from 1.6 to 2.0 V over -40 to 125 C. It meets its specification untrimmed, so its accuracy comes from layout and area: the 8:1 PNP pair sits in a common-centroid 5x5 array, the 22:22:2 resistor string in a mirror-symmetric ABBA row, and the amplifier's input pair in a cross-coupled quad of 500 um2 a side. A trim mode goes beyond the specification: a 7-bit code on t0 to t6 moves VREF in steps of about 0.8 mV, and at the reset code 64 the block is the untrimmed reference.

These three blocks, which set the accuracy, are drawn in Magic and every bench simulates them from their extracted layouts. The amplifier, the PTAT mirror, the start-up circuit and the trim DAC are still schematics with estimated wire loads. A Python behavioural model, built from block benches on the same netlists, follows the transistors' VREF(T) to 0.003 mV and gives the yield over thousands of drawn parts.

```
        VDD ──┬──────────────┬───────────────────┬──────────────┐
              │              │                   │              │
         [amplifier]    [ptat_mirror]        [startup]          │
   sa ─┐  PMOS mirror    10 units of M_out   sense inverter,    │
   sb ─┤  load, tail,    into IPTAT; 6 over  replica-limited    │
[input_quad] cascodes,   166k into nbias,    kick on g, EN      │
   dp, dn    Cc, M_out   4 kHz to the tail   kick2, kickb      IPTAT
              │   └── g ────────┴───────────────────┘
             VREF ─────────────── 6 pF MIM + next stage
              │
        [res_array]  R2a 22 units to va (vtap 9 units above va), R2b 22 units to vb, R1 2 units vr1 to vc
              │
        [trim_dac]   A string va to e1 with a tree onto sa, B string vb to vr1 with a tree onto sb,
              │      R1 leg vc to e8; the code t0 to t6 picks the taps
        [pnp_array]  1 unit at e1 (centre), 8 units at e8, ring of 16 dummies
             VSS
```

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.6 to 2.0 V |
| vss | ground | substrate and PNP collectors |
| en | input | VDD-level CMOS; high enables, low turns every branch off and discharges VREF |
| vref | output | about 1.24 V into a MOS gate and a 6 pF cap_mim_m3_1 filter (the loop is stable from 3 to 24 pF; the start-up figures hold at 6 pF, and with 3 pF VREF overshoots far above its final value at start-up when cold, while with 24 pF start-up at ss and -40 C takes longer than 50 us); no DC load |
| iptat | output | 2.5 uA at 27 C, sourced from VDD |
| t0 to t6 | input | trim code, straight binary with t6 the MSB, VDD-level CMOS; 64 (t6 high) is the untrimmed reference |

## How it works

The amplifier forces the two PNP branches' taps to the same voltage (at code 64 each sits eight coarse trim units above its branch's bottom), so R1 carries VT ln 8 / R1 and VREF is Vbe1 + 11 VT ln 8. Its second stage is M_out, a PMOS from VDD whose only load is the core. Copies of M_out's unit give IPTAT and, through an NMOS diode and a 4 MOhm, 10 pF low-pass, the first stage's tail, so the tail is PTAT and the pair's gm and the loop's crossover hold over temperature. A tail copied from g pulls g further the same way, and with plain mirrors that loop's DC gain came out near one, so the six units that copy g for the tail share a 166 kOhm source resistor. That takes the DC gain to 0.54 to 0.79, and the low-pass keeps the rest of the loop out of the main loop's band with up to four times the specified filter. The cascode gates take their bias from vtap, a tap on R2a, through a 2 MOhm, 0.47 pF low-pass, because vtap carries 0.43 of any swing on VREF back into the output in phase.

At power-up a sense inverter watches VREF. Below about 0.9 V it raises kick2 and lowers kickb: a long NMOS stack then pulls current from a replica of M_out that a switch ties to g, so M_out starts with a bounded current and VREF rises from below. The first stage runs through the kick, but a switch cuts its load's output side (XMP1) off g, so it can't fight the kick, and one tail unit holds the load's diode near its operating point. When the kick lets go the stage is balanced and takes over without pulling g down, and without mismatch VREF comes up without overshoot. The switch onto the replica is a stack of two long lvt PMOS with an NMOS beside it, because at sf and -40 C, where the lvt PMOS threshold is highest, the PMOS stack alone barely conducted. A PMOS that conducts only while g sits a threshold below nbias lets nbias follow the bias diode out of a latched start, and the switch that cuts XMP1 off g sits in its own well, so that its drop does not follow the supply. While kick2 is high it also shorts the tail's low-pass, and kickb adds two plain M_out units to the tail's bias copy, so the tail comes up with the core. While EN is low, g and the load's diode node are held at VDD and VREF is discharged.

The trim shifts the points where the pair's gates meet their branches, which the loop sees as an input offset. Two short strings of res_high_po units carry the branch currents. On the A side a string runs from va (R2a's bottom) to the 1x emitter: eight coarse units of padding, eight fine units of about 256 Ohm, and seven coarse units above them. A three-level tree on t0 to t2 takes one of the fine units' bottom ends to sa, and a higher code takes a tap further from the emitter, which raises VREF by one step, about 0.8 mV at 27 C. On the B side sixteen coarse units of about 2 kOhm (eight fine units each) run from vb (R2b's bottom) to vr1 (R1's top), and a four-level tree on t3 to t6 takes one of their joints to sb, moving towards R1 as the code rises, eight steps at a time. Code 64 puts both gates eight coarse units above the bottom of their strings, so both legs gain the same resistance, and one coarse and four fine units in the R1 leg keep the ratio at 11. The switches carry no DC current. They are lvt NMOS, W/L 2/0.15, sized so that the trees add under 5% to the output noise. Every switch junction leaks at ff and 125 C, and current drawn from the B side moves VREF about 2.5 times as far as current from the A side, so a dummy of 62 switch-sized devices on va balances them. The switches need their gates a threshold above the taps, so during a 1 ms supply ramp at -40 C at every process they conduct only late in the ramp (at ss from VDD near 1.45 V), the pair's gates lag their taps and VREF overshoots, by 13.7% at ss_cold and code 64 in the sign-off run of fec547f and up to 16.7% at code 0 in the ramp bench runs at ss_cold of doc/failures.md (core extracted, DAC a schematic, in both); this row stands in signoff/pending. A tester trims at 27 C and 1.8 V (benches/trim_procedure.sp): it reads VREF at code 64 and at 60 and 68 for the step, sets the code that the step predicts, and moves one code at a time while the error falls.

## The behavioural model

model/ is a Python model of VREF(T) with numpy and scipy. For each temperature it solves the core's equations (VREF = va + I1 R2a = vb + I8 R2b, va = Vbe1(I1), vb = va - Vos = Vbe8(I8) + I8 R1, with Vbe following n VT ln I) from parameters that block benches measure at the sign-off corner, on the extracted layouts where a block is drawn:

| Block bench | Fixture | Parameters |
|---|---|---|
| PNP array | benches/model/pnp_fixture.sp | Vbe of the 1x unit and of the 8x group at VT ln 8 / R1 and at twice it, from -40 to 125 C, fed by ideal current sources; noise densities |
| resistor array | benches/model/res_fixture.sp | R2a, R2b and R1 from -40 to 125 C |
| amplifier, input quad, PTAT mirror and start-up | benches/model/amplifier_fixture.sp | offset over temperature around a core of controlled sources set by the model's first pass; input noise density |
| trim DAC | benches/model/trim_dac_fixture.sp | the fine and coarse units, the R1 leg and the trees' leakage at every tap from -40 to 125 C, with the strings' ends held at the core's voltages |

Each block curve is carried onto a grid that holds 27 C by a cubic spline, so the figures labelled 27 C are taken there. The blocks write plain text (model/parameters.py: one `name [unit] = values` line each). A missing, empty or garbled file, an unknown unit, a list of the wrong length, a value outside its physical range, or a covariance that is not symmetric and positive semidefinite stops the model with a message that names the parameter; nothing falls back to a default.

Two command benches in signoff/rein_centroid.toml run it. `python3 -m model model` builds the model at the corner, runs the tempco bench's deck in the same folder, and prints agreement_mv, the largest difference over -40 to 125 C. `python3 -m model yield` runs as a mismatch sample. It measures the spreads from 64 PNP arrays, 64 resistor arrays and 240 amplifiers with their quads, each instance its own draw, at eight temperatures from -40 to 125 C, and then draws 5000 parts with a fixed seed at the corner's process and 1.6 V. A part counts when it stays within 2% of nominal at every temperature. The PNP arrays' draws at -40 and 125 C are nearly uncorrelated, so each part's Vbe errors are drawn from the covariance over temperature that the arrays give, not as one number scaled by each temperature's sigma. The amplifier's offset sigma is printed with its 95% confidence interval.

The core's legs hold the DAC's strings as the top level wires them, with the pair's gates at the taps of code c = 8 m + f (fine tap f on the A string, coarse tap m on the B string). A third command, `python3 -m model trim`, runs as a mismatch sample like the yield and trims each of its 5000 parts at 27 C and 1.8 V by the tester's procedure (read 64, 60 and 68, jump, then one code at a time) to a target that centres the corner's mean curve about nominal. Its row trim_model_share counts the parts within 0.75% of nominal from -40 to 125 C at the code found. `make trim-prediction` runs it at two seeds a corner outside CI (signoff/records/model_trim.toml), and `make spread` compares the model's spread of VREF(125 C) - VREF(27 C) and VREF(-40 C) - VREF(27 C) with 40 mismatch samples of the tempco bench.

## Results

The tables below are signoff's own, written into this file by doc/results.py from the CI run that they name, so no figure in them is copied by hand. Every figure of the models configurations comes from the PNP array, the resistor array and the input quad extracted from their layouts and the other four blocks as schematics, and the model's rows from the model built on those netlists. tt is 1.8 V and 27 C, ss_cold ss at 1.6 V and -40 C with high R and C, and ff_hot ff at 2.0 V and 125 C with low R and C. The locked rows of the specification and the project's own rows share one table. A row's Status says met or missed, and a stretch row gates nothing. signoff writes "on the schematic" for the models configurations because four of the seven leaves are still schematics; the PNP array, the resistor array and the input quad are simulated from their extractions in every one of these runs.

<!-- results: rein_centroid -->
Written by doc/results.py from `signoff run signoff/rein_centroid.toml` on commit fec547f: SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at 27 C and 1.8 V, typical | at least 1.215, at most 1.265 | 1.2413 | V | tt | 1.2413 | 1.2413 | met on the schematic |
| deviation from the recorded nominal VREF at 27 C and 1.8 V, typical | at least -0.1, at most 0.1 | -1.7888e-14 | % | tt | -1.7888e-14 | -1.7888e-14 | met on the schematic |
| PTAT output current at 27 C, typical | at least 2.25, at most 2.75 | 2.4212 | uA | tt | 2.4212 | 2.4212 | met on the schematic |
| supply current including the PTAT output, typical | at most 40 | 5.0765 | uA | tt | 5.0765 | 5.0765 | met on the schematic |
| deviation from nominal VREF at each corner's supply and temperature, no mismatch | at least -2, at most 2 | -0.48899 | % | ff_hot | -0.48899 | -1.7888e-14 | met on the schematic |
| mean deviation from nominal plus three mismatch sigmas, 27 C and 1.8 V | at least -2.5, at most 2.5 | 1.3603 | % | ss_cold temp=27 vdd=1.8, 3sigma of 30 samples | -1.2602 | 1.3603 | met on the schematic |
| box temperature coefficient, -40 to 125 C | at most 60 | 23.211 | ppm/C | ff_hot | 22.386 | 23.211 | met on the schematic |
| box temperature coefficient, -40 to 125 C (stretch) | at most 30 | 23.211 | ppm/C | ff_hot | 22.386 | 23.211 | met on the schematic (stretch) |
| supply rejection at 10 kHz | at least 40 | 46.815 | dB | ff_hot | 46.815 | 50.43 | met on the schematic |
| loop phase margin with the 6 pF load, Middlebrook injection at the amplifier output | at least 50 | 71.061 | deg | ff_hot | 71.061 | 86.042 | met on the schematic |
| time from the end of a 10 us supply ramp until VREF stays within 1% of final | at most 50 | 39.12 | us | ss_cold temp=-40 | 14.746 | 39.12 | met on the schematic |
| time from the enable edge, after a short disable with the supply up, until VREF stays within 1% of final | at most 50 | 40.171 | us | ss_cold | 18.447 | 40.171 | met on the schematic |
| output noise, 10 Hz to 100 kHz, estimated from .noise (stretch) | at most 200 | 472.18 | uVrms | ff_hot | 408.04 | 472.18 | missed on the schematic (stretch) |
| largest difference between model and transistor VREF from -40 to 125 C | at most 3 | 0.002916 | mV | ss_cold | 0.002616 | 0.002916 | met on the schematic |
| model samples within 2% of nominal from -40 to 125 C at 1.6 V | at least 90 | 99.92 | % | ff_hot vdd=1.6 sample 2 | 99.92 | 100 | met on the schematic |
| \|VREF - target\| at 27 C and 1.8 V at the code that the trim search finds, mean plus three sigma over mismatch, % of nominal | at most 0.1 | 0.042351 | % | ff_hot temp=27 vdd=1.8, 3sigma of 30 samples | -0.015331 | 0.042351 | met on the schematic |
| largest deviation of VREF from nominal from -40 to 125 C at 1.8 V at the trimmed code, mean plus three sigma over mismatch | at most 0.75 | 0.54994 | % | ff_hot temp=27 vdd=1.8, 3sigma of 30 samples | 0.036356 | 0.54994 | met on the schematic |
| largest deviation of VREF from nominal from -40 to 125 C at 1.8 V at the trimmed code, mean plus three sigma over mismatch (stretch) | at most 0.5 | 0.54994 | % | ff_hot temp=27 vdd=1.8, 3sigma of 30 samples | 0.036356 | 0.54994 | missed on the schematic (stretch) |
| model parts within 0.75% of nominal from -40 to 125 C after a trim at 27 C by the test procedure, trim and box at 1.8 V, 5000 parts a sample | at least 99 | 99.96 | % | ff_hot vdd=1.8 sample 2 | 99.96 | 100 | met on the schematic |
| amplifier input offset (sa - sb, the pair's gates, in closed loop), one sigma over mismatch, 27 C and 1.8 V | at most 0.36 | 0.37466 | mV | tt, sigma of 30 samples | 0.37466 | 0.37466 | missed on the schematic (stretch) |
| VREF read by the operating bench 490 us after the supply ramp, against the DC operating point at the same supply and temperature | at least -0.01, at most 0.01 | -0.00039359 | % | ss_cold | -0.00039359 | -0.00012723 | met on the schematic |
| start-up settling after a 10 us supply ramp, over mismatch, at ss and -40 C | at most 50 | 42.988 | us | ss_cold sample 2 | 34.542 | 42.988 | met on the schematic |
| settling after a 10 us disable, over mismatch, at ss and -40 C | at most 50 | 43.956 | us | ss_cold sample 2 | 35.536 | 43.956 | met on the schematic |
| VREF just before EN rises, after 10 us of disable | at most 0.02 | 0.00060692 | V | ss_cold | 0.00026419 | 0.00060692 | met on the schematic |
| VDD minus g just before EN rises, after 10 us of disable | at most 0.02 | 2.1e-05 | V | ss_cold | 8e-06 | 2.1e-05 | met on the schematic |
| supply current while disabled, below the smallest branch that can stay on | at most 0.1 | 0.038088 | uA | ff_hot | 0.0014169 | 0.038088 | met on the schematic |
| supply rejection at 10 kHz at ss, 1.6 V and 125 C, where the loop is slowest | at least 40 | 47.576 | dB | ss_cold temp=125 | 47.576 | 47.577 | met on the schematic |
| supply rejection at 1 kHz | at least 60 | 66.186 | dB | ff_hot | 66.186 | 67.902 | met on the schematic |
| change of settled VREF from 1.6 to 2.0 V, relative to VREF at 1.6 V, at -40, 27 and 125 C | at most 0.01 | 0.0026696 | % | ff_hot temp=125 | 9.539e-06 | 0.0026696 | met on the schematic |
| how far the tail bias loop's gain stays under one at every frequency, main loop closed | at least 6 | 24.194 | dB | ff_hot | 24.194 | 28.696 | met on the schematic |
| loop phase margin with the filter at 3 pF and at 24 pF in place of the specified 6 pF | at least 45 | 52 | deg | ff_hot filter_pf=24 | 52 | 88.54 | met on the schematic |
| how far the main loop's gain stays under one wherever its phase is past -180 degrees | at least 6 | 15.575 | dB | ff_hot | 15.575 | 17.895 | met on the schematic |
| phase margin of the local loop through the Miller capacitor, main loop closed | at least 45 | 61.456 | deg | ss_cold | 61.456 | 68.918 | met on the schematic |
| peak of VREF above its final value after a 10 us supply ramp | at most 2 | 0 | % | tt temp=-40 | 0 | 0 | met on the schematic |
| peak of VREF above its final value after the enable edge, supply up | at most 2 | 0 | % | tt | 0 | 0 | met on the schematic |
| peak of VREF above its final value during and after a 1 ms supply ramp | at most 2 | 13.727 | % | ss_cold | 0.21526 | 13.727 | missed on the schematic |
| time to settle within 1% of nominal from g, the load's diode and the tail at ground | at most 100 | 62.175 | us | ss_cold | 10.905 | 62.175 | met on the schematic |
| largest swing of VREF from its settled value after a 50 nA load step into or out of VREF, 10 ns edges | at most 3 | 1.7461 | mV | ff_hot | 1.6544 | 1.7461 | met on the schematic |
| largest error of VREF from its settled value 20 us after a 50 nA load step into or out of VREF | at most 0.05 | 0.041678 | % | ss_cold | 0.027542 | 0.041678 | met on the schematic |
| VREF at code 0 less VREF at code 64, against nominal, at 27 C and 1.8 V | at most -3 | -3.8132 | % | ss_cold temp=27 vdd=1.8 | -3.8321 | -3.8132 | met on the schematic |
| VREF at code 127 less VREF at code 64, against nominal, at 27 C and 1.8 V | at least 3 | 4.32 | % | ss_cold temp=27 vdd=1.8 | 4.32 | 4.3385 | met on the schematic |
| largest of the 127 steps between adjacent codes, against nominal, at 27 C and 1.8 V | at most 0.1 | 0.074632 | % | ss_cold temp=27 vdd=1.8 | 0.07408 | 0.074632 | met on the schematic |
| smallest of the 127 steps between adjacent codes, above zero | at least 0 | 507.5 | uV | ss_cold temp=-40 | 507.5 | 891.11 | met on the schematic |
| VREF moved by the DAC's junction leakage, in steps at that code, at codes 0, 64 and 127 | at most 0.25 | 0.108 | steps | ff_hot code=64 | 0.076619 | 0.108 | met on the schematic |
| start-up settling after a 10 us supply ramp at trim codes 0 and 127 | at most 50 | 39.534 | us | ss_cold code=0 temp=-40 | 13.603 | 39.534 | met on the schematic |
| peak of VREF above its final value after a 10 us supply ramp at trim codes 0 and 127 | at most 2 | 8.4993e-05 | % | ss_cold code=0 temp=125 | 0 | 8.4993e-05 | met on the schematic |
| loop phase margin with the 6 pF load at trim codes 0 and 127 | at least 50 | 68.154 | deg | ff_hot code=0 | 68.154 | 88.35 | met on the schematic |
| loop phase margin with the filter at 24 pF at trim codes 0 and 127 | at least 45 | 48.834 | deg | ff_hot code=0 filter_pf=24 | 48.834 | 74.862 | met on the schematic |
| supply rejection at 10 kHz at trim codes 0 and 127 | at least 40 | 46.801 | dB | ff_hot code=127 | 46.801 | 50.919 | met on the schematic |
| supply current at the reset code 64, 27 C and 1.8 V, against 5.1287 uA for the block before the trim DAC | at least 4.6287, at most 5.6287 | 5.0765 | uA | tt | 5.0765 | 5.0765 | met on the schematic |
<!-- end of results: rein_centroid -->

signoff/crossing_rows.toml keeps as rows the cases that `make crossings` found and that were mended (see "Crossings" below). Its load-step row at fs_cold is missed and stands in signoff/pending.

<!-- results: crossing_rows -->
Written by doc/results.py from `signoff run signoff/crossing_rows.toml` on commit fec547f: SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from the end of a 10 us supply ramp until VREF stays within 1% of final, sf, 1.6 V, -40 C | at most 50 | 40.765 | us | sf_cold | 40.765 | 40.765 | met on the schematic |
| time from the enable edge after a short disable until VREF stays within 1% of final, sf, 1.6 V, -40 C | at most 50 | 41.552 | us | sf_cold | 41.552 | 41.552 | met on the schematic |
| time to settle within 1% of nominal from g, the load's diode and the tail at ground, sf, 1.6 V, -40 C | at most 100 | 93.455 | us | sf_cold | 93.455 | 93.455 | met on the schematic |
| largest error of VREF from its settled value 20 us after a 50 nA load step into or out of VREF, fs, 1.6 V, -40 C | at most 0.05 | 0.053757 | % | fs_cold | 0.053757 | 0.053757 | missed on the schematic |
<!-- end of results: crossing_rows -->

The planted faults of the same run are each caught: a dead output device by psrr, the start-up sink on the wrong enable by startup, and the input pair drawn at a tenth of its area by the model's yield, which falls to 77.9 to 85.1% over the six runs, every one under 90%.

Each drawn block also signs off on its own (`signoff run signoff/CELL.toml`): zero DRC errors in Magic and KLayout, an LVS match, and one row read from its extracted netlist. Three points of the drawing fall short of the plan and are stated here. The e1 lead of the PNP array leaves the centre between the e8 units, over their vss collector and base rings but over no e8 emitter. The resistor array's straps share one width and layer but not one length, because the ABBA order fixes which units each string joins. Of its 44 straps, 22 span one unit pitch (1.17 um) and 21 span three, and R2a's strap over R1 (ra11) spans five. R2b's bottom (b_top) and R1's top (b_bot) each leave the array on their own stub, because the trim's coarse string goes between them; until then the top level joins them as vb. In the input quad, dp and dn run alike except where the two diagonals cross, where dp rises on metal2 and dn passes over it on metal4.

<!-- results: pnp_array -->
Written by doc/results.py from `signoff run signoff/pnp_array.toml` on commit fec547f: SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delta Vbe of the 1x and 8x emitters at equal PTAT currents, against VT ln 8 | at least -2, at most 2 | 1.572 | % | ss_cold | 1.2647 | 1.572 | met |
<!-- end of results: pnp_array -->

<!-- results: res_array -->
Written by doc/results.py from `signoff run signoff/res_array.toml` on commit fec547f: SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| larger deviation of R2a/R1 and R2b/R1 from 11, at 0.25 uA per string | at most 0.5 | 5.8695e-10 | % | ff_hot | 2.1362e-10 | 5.8695e-10 | met |
<!-- end of results: res_array -->

<!-- results: input_quad -->
Written by doc/results.py from `signoff run signoff/input_quad.toml` on commit fec547f: SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| difference between the dp and dn capacitances at 1 MHz, in the amplifier's bias, over their mean | at most 2 | 0.014453 | % | ff_hot | 0.0091062 | 0.014453 | met |
<!-- end of results: input_quad -->

| Block | Size | Wiring capacitance |
|---|---|---|
| pnp_array | 32.5 x 32.5 um | 15.0 fF |
| res_array | 57.2 x 252.2 um | 73.1 fF |
| input_quad | 46.1 x 53.6 um | 86.2 fF |

doc/datasheet.md has the characteristics at each corner, the model's accuracy and yield, and the curves; doc/design_review.rst has the reviews, and doc/failures.md the design failures met on the way.

### The trim mode

The trim rows are in the results table above: the range, the largest and smallest steps, the junction leakage, the test procedure's error and box over 30 mismatch samples a corner, the model's share of parts within 0.75% after the same procedure, and start-up, phase margin and supply rejection at codes 0 and 127. The datasheet's trim section gives the figures at each corner, VREF against the code, the procedure and its wait, and the model's box beside the transistors'. The 30 samples' box is 0.511 / 0.536 / 0.550% at tt / ss_cold / ff_hot (mean plus three sigma, `signoff run signoff/rein_centroid.toml --only spec` on fec547f, core extracted and DAC a schematic); the 0.5% stretch goal is missed.

### The trim's prediction before the DAC, model

A trim at 27 C can correct what stays constant over temperature, so what it leaves is mostly what changes with temperature: the offset's PTAT residue, the PNP arrays' spread and the curvature. `make trim-prediction` gives the model's box after the trim. On commit 9c3e3cb, from the extracted core's block benches at 1.8 V, 5000 parts on each of two seeds a corner, each part trimmed to the nearest code at 27 C to a target that centres the corner's mean curve about nominal:

| Corner | Box, mean plus three sigma | Highest / lowest | Margin to 0.75% | Parts within 0.75% | Error at 27 C | Codes | Step at 27 / 125 C | Offset sigma |
|---|---|---|---|---|---|---|---|---|
| tt | 0.544 / 0.554% | +0.38 / -0.55% | 0.20% | 100% | 0.044% | 40 to 94 | 0.800 / 1.04 mV | 0.41 mV |
| ss_cold | 0.551 / 0.556% | +0.35 / -0.56% | 0.19% | 100% | 0.044% | 37 to 92 | 0.806 / 1.04 mV | 0.42 mV |
| ff_hot | 0.552 / 0.565% | +0.42 / -0.57% | 0.18% | 100% | 0.045% | 43 to 95 | 0.799 / 1.03 mV | 0.40 mV |

The box leaves at least 0.18% to the trim mode's 0.75%, more than the 0.1% below which the input pair would have grown, so the pair stays at 500 um2 a side. The offset sigma would have to be 1.25 to 1.4 times the measured one to take the box to 0.65%. The box is lopsided, because the target centres the mean curve rather than the parts' box, and a target about 0.1% higher would balance it. The untrimmed box of the same parts is +1.18 to +1.52% and -1.68 to -1.89%. The prediction treated the trim as an ideal shift at the pair's input. With the DAC's strings in the model's core the box is 0.55 to 0.58% (fec547f), and the transistors' 30 samples a corner give 0.51 to 0.55%.

The spread that the PNP arrays add over temperature is what the model must draw right for that prediction. `make spread` compares it with the transistors. On commit 9c3e3cb, one sigma over 40 tempco samples against the model's 5000 parts on its two seeds, each corner at its own supply (model figures from the extracted core's block benches, transistor figures from the extracted core):

| Corner | Transistor samples | VREF(125 C) - VREF(27 C), transistors | model | VREF(-40 C) - VREF(27 C), transistors | model |
|---|---|---|---|---|---|
| ss_cold | 40 | 1.404 mV | 1.371 / 1.338 mV | 0.788 mV | 0.853 / 0.860 mV |
| ff_hot | 38 (2 withheld) | 1.436 mV | 1.372 / 1.370 mV | 0.789 mV | 0.805 / 0.829 mV |

Before the PNP arrays' draws were taken from their covariance over temperature, the model gave 0.5 to 0.95 mV for the 125 C spread. The withheld samples are those whose sweep left the operating branch (see "Beyond the specified conditions").

### Crossings, run once outside CI

`make crossings` runs the operating, line, psrr, loop, tail_loop, miller_loop, startup, enable, ramp, step and latch benches at crossings that the corners don't cover, with the core extracted: the passive corners against the transistor corners, the skew processes when cold, and each extreme process at the other end of the supply range. It was run in full on commit f4195ac, the circuit before the trim DAC, and has not been run again with the DAC. Every row held at every crossing except the load step's settling at fs_cold and the rows that the specification sets at the typical corner alone (nominal and iptat_typical), which were never meant to hold there. The worst figures, over -40 and 125 C where a bench runs at both, were:

| Crossing | PSRR 10 kHz | PSRR 1 kHz | Line | Phase margin, 6 / 3 and 24 pF | Start-up | Re-enable | Latch release | Step error after 20 us | 1 ms ramp peak (before the DAC; with it the row misses at every cold crossing) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.6 V, -40 C, low R and C | 48.9 dB | 67.9 dB | 0.0024% | 75.7 / 55.7 deg | 26.4 us | 27.9 us | 59.7 us | 0.031% | 0.16% |
| ff, 2.0 V, 125 C, high R and C | 45.6 dB | 65.9 dB | 0.0028% | 89.1 / 72.6 deg | 32.8 us | 24.9 us | 41.4 us | 0.038% | 0.38% |
| sf, 1.6 V, -40 C, high R and C | 44.9 dB | 62.8 dB | 0.0034% | 91.1 / 78.2 deg | 38.2 us | 39.4 us | 94.5 us | 0.038% | 0.53% |
| fs, 1.6 V, -40 C, high R and C | 45.7 dB | 67.4 dB | 0.0075% | 85.8 / 68.0 deg | 36.4 us | 36.7 us | 66.2 us | 0.0515% (missed) | 0% |
| ss_cold at 2.0 V | 45.3 dB | 65.6 dB | 0.0013% | 90.0 / 75.9 deg | 33.9 us | 36.8 us | 74.9 us | 0.044% | 1.28% |
| ff_hot at 1.6 V | 47.2 dB | 73.3 dB | 0.0028% | 72.8 / 53.3 deg | 27.0 us | 24.9 us | 8.8 us | 0.027% | 0.10% |

Gain margins are 16.1 dB or more, tail margins 24.4 dB or more and Miller margins 59.2 degrees or more at every crossing. Before this run the kick's switch stack barely conducted at sf and -40 C, where the lvt PMOS threshold is highest, and start-up took 52.1 us, re-enable 53.5 us and the latch release 125.3 us. The mend (an NMOS beside the switch stack, and a path that lets nbias follow the bias diode while g is latched low) and its attempts are in doc/failures.md. Those three cases are now rows of signoff/crossing_rows.toml, which CI runs. The load step at fs_cold, 0.0515% against 0.05%, was not mended in three attempts and stands in signoff/pending. The thinnest margins met are the latch release at sf_cold (94.5 us against 100) and the 1 ms ramp's peak at ss_cold and 2.0 V (1.28% against 2%).

### Beyond the specified conditions, run once outside CI

The review of the loop and start-up beyond the rows' conditions led to the rows phase_margin_load, step_excursion, step_settling and the three overshoot rows. These runs, with the core extracted, go further:

- With 60 pF of filter, ten times the specified load, the loop bench gives a phase margin of 42.6 degrees at tt, 55.8 at ss_cold and 34.6 at ff_hot (commit 5a0db9a, whose loop is that of ebcca4e but for the start-up switches). On ebcca4e a 50 nA load step at ff_hot with 60 pF swings VREF by 1.0 mV and is within 0.031% of final 20 us later, with no ringing (`signoff sim signoff/rein_centroid.toml step --corner ff_hot --at filter_pf=60`); at tt with 60 pF the swing is 1.3 mV and the error after 20 us 0.054%.
- The tempco bench over 40 mismatch samples at ss_cold (`signoff sim signoff/rein_centroid.toml tempco --corner ss_cold --samples 40`, on ebcca4e): 37 samples give clean curves, with second differences of at most 0.048 mV and coefficients of 19.0 to 32.5 ppm/C. In samples 16, 27 and 35 one point of the DC sweep (at 80 or 100 C) lands near 0.8 V, at the start-up's trip, and the sweep returns to the operating branch at the next point; the bench gives no figure for them. On commit 9c3e3cb (the circuit before the trim DAC) the startup and ramp benches were run at ss_cold, 80 and 100 C, over 40 mismatch samples (`signoff sim signoff/rein_centroid.toml startup ramp --corner ss_cold --at temp=80,100 --samples 40`): every sample starts, settling within 1% after 28.0 to 31.7 us and peaking at most 0.0001% above final after the 10 us ramp, and at most 0.32% above final during the 1 ms ramp. On the same circuit `make spread` found the ss_cold sweep clean in all 40 samples, and two of 40 ff_hot samples (16 and 19) with one point at 105 or 125 C near 0.91 V, at the start-up's trip; the startup bench over the same 40 samples at ff_hot, 105 and 125 C (`signoff sim signoff/rein_centroid.toml startup --corner ff_hot --at temp=105,125 --samples 40`) starts every one in 13.2 to 14.9 us, so the trip state is one that the DC sweep's continuation reaches and a power-up does not.
- `make force` records what a DC load does, and `make zout` what an external RC filter on VREF does; the datasheet has the figures, the reason why VREF must see only a MOS gate and a capacitor, and the series resistance that a larger filter needs.

### Simulator tolerances

Every simulation uses reltol 1e-5, abstol 1e-14 and vntol 1e-8, set once in signoff/common/tolerances.toml, which every configuration includes. `make convergence` reruns the operating and tempco benches at the three corners ten times tighter and prints both. On commit 934e4df, with the core extracted, neither VREF at 27 C nor the temperature coefficient moved at the printed resolution at any corner. VREF comes from a measure, printed to seven significant digits (1 uV), and the coefficient from an echo, printed to six (0.0001 ppm/C for a figure between 10 and 100 ppm/C). At ff_hot, for example, VREF at 27 C is 1.240215 V and the coefficient 24.1688 ppm/C both ways. The ss_cold sweep has one kink near 85 C, 0.16 mV in the curve's second difference, at both tolerances. It follows the start-up's replica node, which floats while the kick is off, not the tolerances, and it is too small to see in the datasheet's curve.

## Using the project

```
make test       # installs requirements.txt, then the pytest tests: netlists, the model, the measures on known curves, the fault patches
make run        # the typical benches at tt: operating point, tempco, psrr, loop, noise
make layout     # the drawn core, build/layout/CELL.gds from layout/CELL.tcl
make signoff    # signoff run signoff/rein_centroid.toml: every bench, corner and mismatch sample
make plots      # the datasheet's curves from fresh runs
make faults     # the planted-bug patches of tests/faults, rewritten against today's files
```

On a fresh machine `make run` and `make test` are enough: `make test`, `make signoff` and `make plots` install requirements.txt into the Python that runs them (`PYTHON`, python3 by default), once for each change of the file. The project needs these tools, which the machine provides: ngspice, Magic, netgen and KLayout, the SkyWater sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs DRC, LVS and extraction of the drawn blocks, every bench at every corner, and the planted faults. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

`.ci/run` installs what it needs (make and patch from Debian, pytest, numpy, scipy and matplotlib from PyPI), stops if one of the tools above or the PDK is missing, builds the netlists and the layouts, runs `make test`, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. The time of the whole CI run in a fresh clone is measured on the final commit of each change and given in its closing note. `make results RUNS=DIR COMMIT=HASH` writes the README's results tables from the build/signoff folder of such a run.

These runs are made outside CI and recorded here or in the datasheet:

| Target | What it runs |
|---|---|
| `make plots` | the startup, psrr, loop, noise and model benches at the three corners and the yield bench on its two seeds, into build/plots/, and the datasheet's curves from them (doc/plots.py); `make layout-plots` redraws the drawn blocks' pictures |
| `make convergence` | the operating and tempco benches at the three corners with the configured tolerances and ten times tighter |
| `make crossings` | every short bench at the crossings of the specification's ranges |
| `make force` | 1 uA forced into VREF for 50 us, then 10 or 50 kOhm from VREF to a source at nominal VREF, at the three corners |
| `make zout` | the output impedance, the loop with 3 nF behind 10 Ohm to 300 kOhm, and start-up into five RC filters, at the three corners, and doc/zout.png |
| `make spread` | the model's spread of VREF over temperature against 40 tempco samples at ss_cold and ff_hot |
| `make trim-prediction` | the model's box after a trim at 27 C and 1.8 V, two seeds at each corner |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, and the top level rein_centroid.sp. res_array.sp is generated by gen_res_array.py and trim_dac.sp by gen_trim_dac.py, which also writes benches/nodeset_dac.sp, nodeset_dac_open.sp and trim_leakage_reference.sp; the others are hand-written |
| layout/ | one Magic Tcl script a drawn block, and png.py for their pictures; the scripts read the kit's device generators |
| benches/ | ngspice testbenches; nominal.sp holds the recorded nominal VREF, load.sp the next-stage load and code.sp the trim code (64 unless a row sets code); model/ holds the fixtures of the model's block benches |
| model/ | the behavioural model: bandgap.py (the equations with the DAC's strings, noise and Monte Carlo), trim.py (the tester's procedure and the trimmed box), parameters.py (the parameter file), blocks.py (the block benches), spread.py (the spread table) and \_\_main\_\_.py (the model, yield and trim commands) |
| signoff/ | the models configuration, the crossing rows' configuration, one analog configuration a drawn block, the unchanged copy of the locked limits, pending, and common/ (the cells, the tolerances, the drawn blocks' corners and the skew corners, which the configurations include). crossings/, force/, zout/ and records/ hold configurations used only by `make crossings`, `make force`, `make zout` and `make trim-prediction` |
| tests/ | pytest tests of the netlists, the model, the measures and the planted-bug patches; tests/cases/ holds their inputs and tests/faults/ the patches and regen.py, which rewrites them |
| doc/ | datasheet, design review, design failures, curves and layout pictures, plots.py for the curves and results.py for the README's results tables |

GDS, .mag and extraction output are built into build/ and never committed.

## Changes to the plan

A few block ports and devices differ from the plan, each for a reason found on the way:

- res_array has a sixth port, vtap, a tap on R2a 9 units above va. It biases the amplifier's cascode gates, because a cascode bias derived from g closed a fast positive loop through Cc. Inside the amplifier the gates sit behind a 2 MOhm, 0.47 pF low-pass from vtap, because vtap follows VREF.
- res_array's vb is split into two ports, b_top (R2b's bottom) and b_bot (R1's top), so the ports are vref va b_top b_bot vc vtap vss, and the trim's coarse string sits between them.
- The trim DAC's bit inverters are 0.42/2 um, because minimum-length ones leaked 0.19 uA at ff_hot while disabled.
- The pair's gates are the DAC's outputs sa and sb, so the operating bench reads the amplifier's offset as sa - sb.
- The first stage is biased by the PTAT mirror as the specification describes, but through a 4 MOhm, 10 pF low-pass, and the six units that copy g for it share a 166 kOhm source resistor, because with plain mirrors the positive loop through the tail had a DC gain near one. The amplifier's load has no degeneration, because a degenerated load left a latched state with VREF at the rail. These took several attempts, recorded in doc/failures.md.
- The start-up circuit gives out kick2 and kickb besides driving g. The amplifier takes kick2 (its port kick) and en, and ptat_mirror's ports are g kick kickb nbias iptat vdd vss. While the start-up kicks, the first stage keeps running: a switch (XMKP, in its own well on its source so that its drop does not follow VDD) cuts the load's output side off g, one tail unit holds the load's diode, kick2 shorts the tail's low-pass and kickb adds two plain M_out units to the tail's bias copy. While EN is low the load's diode and g are held at VDD.
- The kick's PMOS switch onto the replica has an NMOS beside it, and the tail bias has a path (XMPL) that lets nbias follow the bias diode while g is latched low, both for the skew corners when cold.
- The top level also holds rein_centroid_open, the same circuit with each of the amplifier's three loops on a pair of ports (M_out's drain, the Miller capacitor's top plate and the tail gates), so a bench can break one of them. The feed-forward capacitors across R2a and R2b sit in the top level.
- The benches read VREF 480 us after the supply ramp or the enable edge, not after 100 us, because the tail's low-pass makes VREF approach its final value slowly.

## Open items

signoff/pending lists what is not met, each with its best figure and reason: the noise stretch row and the project's offset stretch row (both printed as missed and gating nothing), the load step's settling at fs, 1.6 V, -40 C (0.0515% against 0.05%), the 1 ms ramp's overshoot at -40 C at every process since the trim DAC went in (13.7% against 2% at ss_cold, the row's corner), the DAC's simulation time (2.2 times the circuit's without it, against twice), the trim mode's stretch box (0.5%), and the trim register, which comes after the DAC.
