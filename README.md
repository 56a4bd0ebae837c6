# rein-centroid

rein-centroid is a Kuijk bandgap reference for a SKY130 power-management chip. It gives a VREF of about 1.24 V to the chip's LDO and buck error amplifiers and its brown-out comparator, and a 2.5 uA PTAT bias current. It runs from 1.6 to 2.0 V over -40 to 125 C and has no trim, so its untrimmed accuracy comes from layout and area: the 8:1 PNP pair sits in a common-centroid 5x5 array, the 22:22:2 resistor string in a mirror-symmetric ABBA row, and the amplifier's input pair in a cross-coupled quad of 500 um2 a side.

These three blocks, which set the accuracy, are drawn in Magic and every bench simulates them from their extracted layouts. The amplifier, the PTAT mirror and the start-up circuit are still schematics with estimated wire loads. A Python behavioural model, built from block benches on the same netlists, follows the transistors' VREF(T) to 0.08 mV and gives the yield over thousands of drawn parts.

```
        VDD ──┬──────────────┬───────────────────┬──────────────┐
              │              │                   │              │
         [amplifier]    [ptat_mirror]        [startup]          │
   va ─┐  PMOS mirror    10 units of M_out   sense inverter,    │
   vb ─┤  load, tail,    into IPTAT; 6 over  replica-limited    │
[input_quad] cascodes,   166k into nbias,    kick on g, EN      │
   dp, dn    Cc, M_out   4 kHz to the tail   kick2, kickb      IPTAT
              │   └── g ────────┴───────────────────┘
             VREF ─────────────── 6 pF MIM + next stage
              │
        [res_array]  R2a 22 units to va (vtap 9 units above va), R2b 22 units to vb, R1 2 units vb to vc
              │
        [pnp_array]  1 unit at va (centre), 8 units at vc, ring of 16 dummies
             VSS
```

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.6 to 2.0 V |
| vss | ground | substrate and PNP collectors |
| en | input | VDD-level CMOS; high enables, low turns every branch off and discharges VREF |
| vref | output | about 1.24 V into a MOS gate and a 6 pF cap_mim_m3_1 filter (3 to 24 pF allowed); no DC load |
| iptat | output | 2.5 uA at 27 C, sourced from VDD |

## How it works

The amplifier forces va and vb, the tops of the two PNP branches, to the same voltage, so R1 carries VT ln 8 / R1 and VREF is Vbe1 + 11 VT ln 8. Its second stage is M_out, a PMOS from VDD whose only load is the core. Copies of M_out's unit give IPTAT and, through an NMOS diode and a 4 MOhm, 10 pF low-pass, the first stage's tail, so the tail is PTAT and the pair's gm and the loop's crossover hold over temperature. A tail copied from g pulls g further the same way, and with plain mirrors that loop's DC gain came out near one, so the six units that copy g for the tail share a 166 kOhm source resistor. That takes the DC gain to 0.54 to 0.79, and the low-pass keeps the rest of the loop out of the main loop's band with up to four times the specified filter. The cascode gates take their bias from vtap, a tap on R2a, through a 2 MOhm, 0.47 pF low-pass, because vtap carries 0.43 of any swing on VREF back into the output in phase.

At power-up a sense inverter watches VREF. Below about 0.9 V it raises kick2 and lowers kickb: a long NMOS stack then pulls current from a replica of M_out that a switch ties to g, so M_out starts with a bounded current and VREF rises from below. The first stage runs through the kick, but a switch cuts its load's output side (XMP1) off g, so it can't fight the kick, and one tail unit holds the load's diode near its operating point. When the kick lets go the stage is balanced and takes over without pulling g down, and VREF comes up without overshoot. While kick2 is high it also shorts the tail's low-pass, and kickb adds two plain M_out units to the tail's bias copy, so the tail comes up with the core. While EN is low, g and the load's diode node are held at VDD and VREF is discharged.

## The behavioural model

model/ is a Python model of VREF(T) with numpy and scipy. For each temperature it solves the core's equations (VREF = va + I1 R2a = vb + I8 R2b, va = Vbe1(I1), vb = va - Vos = Vbe8(I8) + I8 R1, with Vbe following n VT ln I) from parameters that block benches measure at the sign-off corner, on the extracted layouts where a block is drawn:

| Block bench | Fixture | Parameters |
|---|---|---|
| PNP array | benches/model/pnp_fixture.sp | Vbe of the 1x unit and of the 8x group at VT ln 8 / R1 and at twice it, from -40 to 125 C, fed by ideal current sources; noise densities |
| resistor array | benches/model/res_fixture.sp | R2a, R2b and R1 from -40 to 125 C |
| amplifier, input quad, PTAT mirror and start-up | benches/model/amplifier_fixture.sp | offset over temperature around a core of controlled sources set by the model's first pass; input noise density |
| trim unit | benches/model/trim_unit_fixture.sp | one fine unit of the trim string (res_high_po 2.85 x 0.99 um, 256 Ohm at tt and 27 C) from -40 to 125 C |

Each block curve is carried onto a grid that holds 27 C by a cubic spline, so the figures labelled 27 C are taken there. The blocks write plain text (model/parameters.py: one `name [unit] = values` line each). A missing, empty or garbled file, an unknown unit, a list of the wrong length, a value outside its physical range, or a covariance that is not symmetric and positive semidefinite stops the model with a message that names the parameter; nothing falls back to a default.

Two command benches in signoff/rein_centroid.toml run it. `python3 -m model model` builds the model at the corner, runs the tempco bench's deck in the same folder, and prints agreement_mv, the largest difference over -40 to 125 C. `python3 -m model yield` runs as a mismatch sample. It measures the spreads from 64 PNP arrays, 64 resistor arrays and 240 amplifiers with their quads, each instance its own draw, at eight temperatures from -40 to 125 C, and then draws 5000 parts with a fixed seed at the corner's process and 1.6 V. A part counts when it stays within 2% of nominal at every temperature. The PNP arrays' draws at -40 and 125 C are nearly uncorrelated, so each part's Vbe errors are drawn from the covariance over temperature that the arrays give, not as one number scaled by each temperature's sigma. The amplifier's offset sigma is printed with its 95% confidence interval.

A third command, `python3 -m model trim`, predicts what a trim at 27 C and 1.8 V leaves. A code c moves the pair's gate by (c - 64) r I1, with r the fine unit's resistance and I1 the 1x branch's current at each temperature. Each of the 5000 parts is trimmed to the nearest code (0 to 127) to a target that centres the corner's mean curve about nominal, and its VREF from -40 to 125 C at that code gives its highest and lowest deviation. `make trim-prediction` runs it outside CI (signoff/records/model_trim.toml), and `make spread` compares the model's spread of VREF(125 C) - VREF(27 C) and VREF(-40 C) - VREF(27 C) with 40 mismatch samples of the tempco bench.

## Results

All figures come from `signoff run signoff/rein_centroid.toml` on commit ebcca4e (the commits after it change only documents and signoff/pending), with the PNP array, the resistor array and the input quad extracted from their layouts and the other three blocks as schematics. The model's figures come from the same run. Each is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, high R and C) and ff_hot (ff, 2.0 V, 125 C, low R and C) unless a corner is named.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| VREF, typical | 1.215 to 1.265 V | 1.24041 V | tt | extracted core | met |
| IPTAT, typical | 2.25 to 2.75 uA | 2.447 uA | tt | extracted core | met |
| Supply current, typical | at most 40 uA | 5.33 uA | tt | extracted core | met |
| VREF from nominal, each corner | within 2% | -0.43% | ff_hot | extracted core | met |
| Mean plus three sigma, 30 samples | within 2.5% | 1.21% | ss_cold at 27 C, 1.8 V | extracted core | met |
| Box temperature coefficient | at most 60 ppm/C | 24.1 ppm/C | ff_hot | extracted core | met |
| PSRR at 10 kHz | at least 40 dB | 46.4 dB | ss_cold | extracted core | met |
| Phase margin | at least 50 deg | 73.5 deg | ff_hot | extracted core | met |
| Start-up after a 10 us ramp, -40 and 125 C | at most 50 us | 39.3 us | ss_cold at -40 C | extracted core | met |
| Re-enable after 10 us of disable | at most 50 us | 39.0 us | ss_cold | extracted core | met |
| Model against transistors, -40 to 125 C | at most 3 mV | 0.075 mV | ff_hot | model and extracted core | met |
| Yield at 1.6 V, -40 to 125 C, two seeds | at least 90% | 99.98% | ff_hot, first seed | model | met |
| Temperature coefficient (stretch) | at most 30 ppm/C | 24.1 ppm/C | ff_hot | extracted core | met |
| Noise, 10 Hz to 100 kHz, from .noise (stretch) | at most 200 uVrms | 458 uVrms | ff_hot | estimate from .noise | missed |

The project adds its own rows, from the same run and with the same netlists:

| Row | Limit | Worst | Where |
|---|---|---|---|
| PSRR at 10 kHz, ss, 1.6 V, 125 C (psrr_hot) | at least 40 dB | 45.1 dB | ss_cold at 125 C |
| Phase margin with the filter at 3 and at 24 pF (phase_margin_load) | at least 45 deg | 54.2 deg | ff_hot, 24 pF |
| Main loop's gain under one past -180 degrees (gain_margin) | at least 6 dB | 16.3 dB | ff_hot |
| Tail loop's gain under one (tail_margin) | at least 6 dB | 25.4 dB | ff_hot |
| Phase margin of the loop through Cc (miller_margin) | at least 45 deg | 59.7 deg | ss_cold |
| Largest swing after a 50 nA step into or out of VREF (step_excursion) | at most 3 mV | 1.70 mV | ff_hot |
| Error 20 us after such a step (step_settling) | at most 0.05% | 0.041% | ss_cold |
| Peak above final after a 10 us ramp, -40 and 125 C (startup_overshoot) | at most 2% | 0.010% | ss_cold at -40 C |
| Peak above final after re-enable (enable_overshoot) | at most 2% | 0.014% | tt |
| Peak above final during a 1 ms supply ramp (ramp_overshoot) | at most 2% | 0.47% | ff_hot |
| Release from the latched start (latch_recovery) | at most 100 us | 64.7 us | ss_cold |
| Start-up over 10 mismatch seeds (startup_seeds) | at most 50 us | 42.3 us | ss_cold |
| Re-enable over 10 mismatch seeds (enable_seeds) | at most 50 us | 41.7 us | ss_cold |
| VREF, g's drop from VDD and supply current while disabled | 20 mV, 20 mV, 0.1 uA | 0.49 mV, 0.012 mV, 0.037 uA | ss_cold, ss_cold, ff_hot |
| Amplifier input offset, one sigma (stretch) | at most 0.36 mV | 0.361 mV | tt, missed |

The planted faults of the same run are each caught: a dead output device by psrr, the start-up sink on the wrong enable by startup, and the input pair drawn at a tenth of its area by the model's yield, which falls to 74 to 85% over the six runs, every one under 90%.

Each drawn block also signs off on its own (`signoff run signoff/CELL.toml`, SIGNOFF PASS in the same CI run): zero DRC errors in Magic and KLayout, an LVS match, and one row read from its extracted netlist. Three points of the drawing fall short of the plan and are stated here. The e1 lead of the PNP array leaves the centre between the e8 units, over their vss collector and base rings but over no e8 emitter. The resistor array's straps share one width and layer but not one length, because the ABBA order fixes which units each string joins. Of its 45 straps, 22 span one unit pitch (1.17 um) and 21 span three. R2a's strap over R1 (ra11) spans five, and vb's, from R1 to the far end of R2b, spans 22. In the input quad, dp and dn run alike except where the two diagonals cross, where dp rises on metal2 and dn passes over it on metal4.

| Block | Size | Wiring capacitance | Row | Figure, worst corner |
|---|---|---|---|---|
| pnp_array | 32.5 x 32.5 um | 15.0 fF | delta Vbe at 8:1 against VT ln 8, within 2% | 1.57% |
| res_array | 57.2 x 252.2 um | 75.2 fF | R2a/R1 and R2b/R1 against 11, within 0.5% | below 1e-9 % |
| input_quad | 46.1 x 53.6 um | 86.2 fF | dp against dn capacitance, within 2% | 0.015% |

doc/datasheet.md has the characteristics at each corner, the model's accuracy and yield, and the curves; doc/design_review.rst has the reviews, and doc/failures.md the design failures met on the way.

### Crossings, run once outside CI

`make crossings` runs the operating, psrr, loop, tail_loop, miller_loop, startup, enable, ramp, step and latch benches at crossings that the corners don't cover, with the core extracted. The table is from commit 934e4df, before the 5 fF wire load on the cascode gates of f44a6ca and before the tail-bias and start-up changes of ebcca4e, and has not been run again in full since; the next section gives what was run on the new circuit. Every row's limit held at all of them, except the rows that the specification sets at the typical corner alone (nominal and iptat_typical), which were never meant to hold there. The worst figures were:

| Crossing | PSRR | Phase margin | Gain margin | Tail margin | Start-up | Re-enable | Latch release |
|---|---|---|---|---|---|---|---|
| ss, 1.6 V, -40 C, low R and C | 52.3 dB | 57.2 deg | 16.7 dB | 9.5 dB | 24.5 us | 23.3 us | 32.4 us |
| ff, 2.0 V, 125 C, high R and C | 48.6 dB | 79.1 deg | 18.7 dB | 14.2 dB | 27.0 us | 29.6 us | 58.4 us |
| sf, 1.6 V, -40 C, high R and C | 48.8 dB | 83.3 deg | 19.1 dB | 14.9 dB | 43.5 us | 48.7 us | 65.6 us |
| fs, 1.6 V, -40 C, high R and C | 47.5 dB | 73.8 deg | 19.3 dB | 12.4 dB | 34.8 us | 32.5 us | 48.9 us |
| ss_cold at 2.0 V | 48.3 dB | 81.7 deg | 19.1 dB | 14.3 dB | 28.3 us | 26.2 us | 39.4 us |
| ff_hot at 1.6 V | 47.1 dB | 56.4 deg | 17.1 dB | 10.2 dB | 19.6 us | 22.6 us | 42.4 us |

The PSRR column includes each crossing at 125 C, and the start-up column -40 and 125 C. Re-enable at sf and -40 C, 48.7 us against 50, is the thinnest margin found anywhere. A separate run of the loop bench at ff_hot with 1.6 and 2.0 V at 27, 85 and 125 C (`signoff sim ... loop --corner ff_hot --at vdd=1.6,2.0 --at temp=27,85,125`) gave phase margins of 52.7 to 57.8 degrees, the lowest at 1.6 V and 27 C, and gain margins of 17.1 to 17.6 dB.

### Beyond the specified conditions, run once outside CI

The review of the loop and start-up beyond the rows' conditions led to the rows phase_margin_load, step_excursion, step_settling and the three overshoot rows above. These runs, with the core extracted, go further:

- With 60 pF of filter, ten times the specified load, the loop bench gives a phase margin of 42.6 degrees at tt, 55.8 at ss_cold and 34.6 at ff_hot (commit 5a0db9a, whose loop is that of ebcca4e but for the start-up switches). On ebcca4e a 50 nA load step at ff_hot with 60 pF swings VREF by 1.0 mV and is within 0.031% of final 20 us later, with no ringing (`signoff sim signoff/rein_centroid.toml step --corner ff_hot --at filter_pf=60`); at tt with 60 pF the swing is 1.3 mV and the error after 20 us 0.054%.
- The startup, enable, ramp and loop benches at the crossings of `make crossings` (commit d95f1da, the circuit of ebcca4e) peak at most 0.72% above final (the 1 ms ramp at ff with high R and C) and keep a phase margin of at least 53.5 degrees with 24 pF (ff_hot at 1.6 V).
- The tempco bench over 40 mismatch samples at ss_cold (`signoff sim signoff/rein_centroid.toml tempco --corner ss_cold --samples 40`, on ebcca4e): 37 samples give clean curves, with second differences of at most 0.048 mV and coefficients of 19.0 to 32.5 ppm/C. In samples 16, 27 and 35 one point of the DC sweep (at 80 or 100 C) lands near 0.8 V, at the start-up's trip, and the sweep returns to the operating branch at the next point; the bench gives no figure for them. None of the ten mismatch seeds of the startup_seeds and enable_seeds rows has shown that state in a transient.
- `make force` records what a DC load does; the datasheet has the figures and the reason why VREF must see only a MOS gate and a capacitor.

### Simulator tolerances

Every simulation uses reltol 1e-5, abstol 1e-14 and vntol 1e-8, set once in signoff/common/tolerances.toml, which every configuration includes. `make convergence` reruns the operating and tempco benches at the three corners ten times tighter and prints both. On commit 934e4df, with the core extracted, neither VREF at 27 C nor the temperature coefficient moved at the printed resolution at any corner. VREF comes from a measure, printed to seven significant digits (1 uV), and the coefficient from an echo, printed to six (0.0001 ppm/C for a figure between 10 and 100 ppm/C). At ff_hot, for example, VREF at 27 C is 1.240215 V and the coefficient 24.1688 ppm/C both ways. The ss_cold sweep has one kink near 85 C, 0.16 mV in the curve's second difference, at both tolerances. It follows the start-up's replica node, which floats while the kick is off, not the tolerances, and it is too small to see in the datasheet's curve.

## Using the project

```
make test       # the pytest tests: netlists, the model, the loop and tempco measures on known curves, and the fault patches
make layout     # the drawn core, build/layout/CELL.gds from layout/CELL.tcl
make run        # the typical benches at tt: operating point, tempco, psrr, loop, noise
make signoff    # signoff run signoff/rein_centroid.toml: every bench, corner and mismatch sample
make plots      # the datasheet's curves from fresh runs
make faults     # the planted-bug patches of tests/faults, rewritten against today's files
```

The project needs these tools, which the machine provides: ngspice, Magic, netgen and KLayout, the SkyWater sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs DRC, LVS and extraction of the drawn blocks, every bench at every corner, and the planted faults. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

`.ci/run` installs what it needs (make and patch from Debian, pytest, numpy, scipy and matplotlib from PyPI), stops if one of the tools above or the PDK is missing, builds the netlists and the layouts, runs `make test`, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. The time of the whole CI run in a fresh clone is measured on the final commit of each change and given in its closing note.

`make plots` runs the startup, psrr, loop, noise and model benches at the three corners and the yield bench on its two seeds, into build/plots/, and redraws the datasheet's curves with doc/plots.py. `make layout-plots` redraws the PNGs of the drawn blocks. `make convergence` and `make crossings` are the two runs described above. `make force` forces 1 uA into VREF for 50 us, and then ties VREF through 10 or 50 kOhm to a source at nominal VREF, at the three corners into build/force/, and prints VREF and IPTAT for each run.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, and the top level rein_centroid.sp. res_array.sp is generated by gen_res_array.py; the others are hand-written |
| layout/ | one Magic Tcl script a drawn block, and png.py for their pictures; the scripts read the kit's device generators |
| benches/ | ngspice testbenches; nominal.sp holds the recorded nominal VREF and load.sp the next-stage load; model/ holds the fixtures of the model's block benches |
| model/ | the behavioural model: bandgap.py (the equations, noise and Monte Carlo), parameters.py (the parameter file), blocks.py (the block benches), and \_\_main\_\_.py (the model and yield commands) |
| signoff/ | the models configuration, one analog configuration a drawn block, the unchanged copy of the locked limits, pending, common/ (the tolerances and the drawn blocks' corners, which the configurations include), crossings/, used only by `make crossings`, and force/, used only by `make force` |
| tests/ | pytest tests of the netlists, the model, the loop and tempco measures and the planted-bug patches; tests/cases/ holds their inputs and tests/faults/ the patches and regen.py, which rewrites them |
| doc/ | datasheet, design review, design failures, curves and layout pictures |

GDS, .mag and extraction output are built into build/ and never committed.

## Changes to the plan

A few block ports differ from the plan, each for a reason found on the way:

- res_array has a sixth port, vtap, a tap on R2a 9 units above va. It biases the amplifier's cascode gates, because a cascode bias derived from g closed a fast positive loop through Cc. Inside the amplifier the gates sit behind a 2 MOhm, 0.47 pF low-pass from vtap, because vtap follows VREF.
- The first stage is biased by the PTAT mirror as the specification describes, but through a low-pass: ptat_mirror has the ports g kick nbias iptat, and the amplifier's load has no degeneration, because a degenerated load left a latched state with VREF at the rail. It took three attempts, recorded in doc/failures.md.
- The amplifier also takes kickb and en, and the start-up circuit gives out kick2 and kickb, so the first stage is off while the start-up kicks and its load is off while disabled.
- The top level also holds rein_centroid_open, the same circuit with each of the amplifier's three loops on a pair of ports (M_out's drain, the Miller capacitor's top plate and the tail gates), so a bench can break one of them. The feed-forward capacitors across R2a and R2b sit in the top level.

## Open items

signoff/pending lists what is not met: the noise stretch row (407 to 491 uVrms against 200) and the project's offset stretch row (0.366 mV against 0.36), both printed as missed and gating nothing. At ff_hot VREF overshoots its final value by up to 6.2% after the kick lets go; the datasheet gives the overshoot at each corner. Re-enable at sf and -40 C, a crossing outside CI, takes 48.7 us against the 50 us limit.
