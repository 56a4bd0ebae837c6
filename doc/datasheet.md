# rein-centroid datasheet

rein-centroid is a 1.24 V bandgap reference with a 2.5 uA PTAT current output, for SKY130 power-management blocks: the error amplifiers of an LDO and a buck converter, and a brown-out comparator. It runs from 1.6 to 2.0 V over -40 to 125 C, draws about 5 uA, and needs no trim. A trim mode goes further: a 7-bit code moves VREF in steps of about 0.8 mV, and a trim at 27 C leaves every part within 0.75% over temperature. At least 99.9% of parts stay within 2% of the nominal VREF over the whole temperature range at 1.6 V, by the behavioural model.

Figures come from three sources, and each table and curve says which:

- **Extracted core.** The PNP array, the resistor array and the amplifier's input quad are drawn in Magic and simulated from their extracted layouts; the amplifier, the PTAT mirror, the start-up circuit and the trim DAC are schematics with estimated wire loads. This is how every transistor-level figure here was made.
- **Model.** The Python behavioural model of VREF(T), built from block benches at the same corner, gives the yield, the one-sigma spread over many parts and the box left after a trim.
- **Estimate from .noise.** ngspice's small-signal noise analysis, on the same netlists.

Every figure in the characteristics and trim tables comes from `signoff run signoff/rein_centroid.toml --only spec` on commit fec547f, with the trim DAC in place at code 64, and every curve from `make plots` on 2c4c47e, whose netlists, benches and model are those of fec547f, unless a table or curve names another run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.6 to 2.0 V |
| vss | ground | substrate and PNP collectors |
| en | input | VDD-level CMOS; high enables, low turns every branch off and discharges VREF |
| vref | output | about 1.24 V, into a MOS gate and a 6 pF cap_mim_m3_1 filter (the loop is stable from 3 to 24 pF; the start-up figures hold at 6 pF, and with 3 pF VREF overshoots far above its final value at start-up when cold, while with 24 pF start-up at ss and -40 C takes longer than 50 us); no DC load; a larger external filter needs 20 kOhm or more in series |
| iptat | output | 2.5 uA at 27 C, PTAT, sourced from VDD into the next stage's NMOS diode |
| t0 to t6 | input | trim code, straight binary with t6 the MSB, VDD-level CMOS, static; 64 (only t6 high) gives the untrimmed reference |

## How it works

An 8:1 pair of pnp_05v5 transistors sits at the bottom of two resistor branches. The amplifier forces the tops of the branches, va over the 1x unit and vb over R1 and the 8x group, to the same voltage through two equal resistors R2a and R2b of 22 units each. R1 is 2 units, so it carries VT ln 8 / R1 and VREF = Vbe1 + 11 VT ln 8. With units of res_high_po 0.69 x 240 um each branch carries about 0.24 uA at 27 C, and VREF(T) peaks near 40 C, so the curve's two ends sit alike below the peak.

An amplifier offset Vos moves VREF by about 13 Vos, not by 1 + R2/R1 = 12, because each PNP's small-signal resistance (96 kOhm at 27 C) adds to the resistors. The input pair is nfet_01v8_lvt in a cross-coupled quad of 500 um2 a side, which holds the offset near 0.36 mV one sigma.

The amplifier has NMOS cascodes whose gates are biased from a tap on R2a through a 2 MOhm, 0.47 pF low-pass, and an lvt PMOS mirror load. Its second stage is M_out, a PMOS from VDD whose only load is the core. Miller compensation (2.9 pF) runs from VREF into the source of the output-side cascode, so g follows the load and VDD, not VREF. Small feed-forward capacitors across R2a and R2b add phase lead. Ten copies of M_out's unit give IPTAT, and six more, over a shared 166 kOhm source resistor, feed an NMOS diode whose voltage reaches the first stage's tail through a 4 kHz low-pass, so the tail is PTAT and the loop's crossover holds over temperature. The resistor and the low-pass keep the positive loop through the tail (more tail current pulls g down, which raises the tail) well under one, so the main loop keeps its phase margin from half to four times the specified filter.

At power-up a sense inverter watches VREF. Below about 0.9 V it ties g to a replica of M_out that a long NMOS stack pulls current from, so M_out starts with a bounded current and VREF rises from below. During that kick the first stage runs with its load's output side cut off g and its load's diode held near its operating point, and the tail's bias low-pass is shorted, so the amplifier is balanced and takes over as the kick lets go. Without mismatch, VREF then settles from below, within 0.5% of its final value at every corner. While EN is low, g and the load's diode node are held at VDD and VREF is discharged.

The trim moves the points where the pair's gates meet their branches. On the A side a string of res_high_po units runs from va to the 1x emitter, and a three-level tree of lvt NMOS switches on t0 to t2 takes one of eight fine taps (about 256 Ohm apart) to the pair's gate. On the B side sixteen coarse units of about 2 kOhm run from R2b's bottom to R1's top, and a four-level tree on t3 to t6 takes one of their joints to the other gate. Raising the code moves the A tap away from the 1x emitter and the B tap towards R1, and either raises VREF, by one step for the fine bits and eight for the coarse ones. At code 64 both gates sit eight coarse units above the bottom of their strings, and one coarse and four fine units in the R1 leg keep the ratio at 11. The switches carry no DC current. A dummy of 62 switch-sized junctions on va balances the trees' junction leakage at high temperature.

## Characteristics

Extracted core. tt is 1.8 V and 27 C, ss_cold is ss at 1.6 V and -40 C with high R and C, ff_hot is ff at 2.0 V and 125 C with low R and C. The mismatch rows use 30 fixed seeds at 27 C and 1.8 V. Each bench reads VREF 480 us after the supply ramp or the enable edge, where it has settled to within 0.0003% of its DC value.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| VREF at the corner's supply and temperature | 1.2413 | 1.2385 | 1.2353 | V |
| VREF at 27 C, from the temperature sweep | 1.2413 | 1.2429 | 1.2398 | V |
| IPTAT | 2.421 | 1.751 | 3.470 | uA |
| Supply current | 5.08 | 3.55 | 7.74 | uA |
| Box temperature coefficient, -40 to 125 C | 22.7 | 22.4 | 23.2 | ppm/C |
| Change of VREF from 1.6 to 2.0 V, 27 C | 0.0004 | 0.0002 | 0.0006 | % |
| PSRR at 1 kHz | 66.4 | 67.9 | 66.2 | dB |
| PSRR at 10 kHz | 47.1 | 50.4 | 46.8 | dB |
| Loop crossover, 6 pF load | 80 | 58 | 100 | kHz |
| Loop phase margin, 3 / 6 / 24 pF load | 84.6 / 81.0 / 62.2 | 88.5 / 86.0 / 71.6 | 75.2 / 71.1 / 52.0 | deg |
| Loop gain margin, 6 pF load | 17.4 | 17.9 | 15.6 | dB |
| Largest swing after a 50 nA load step | 1.69 | 1.65 | 1.75 | mV |
| Error 20 us after a 50 nA load step | 0.041 | 0.042 | 0.028 | % |
| Start-up after a 10 us ramp, at -40 / 125 C | 32.8 / 21.1 | 39.1 / 30.4 | 30.2 / 14.7 | us |
| Peak above final after a 10 us ramp, at -40 / 125 C | 0 / 0 | 0 / 0 | 0 / 0 | % |
| Re-enable after 10 us of disable | 33.1 | 40.2 | 18.4 | us |
| Peak above final after re-enable | 0 | 0 | 0 | % |
| Peak above final during a 1 ms supply ramp | 0.31 | 13.7 (missed) | 0.22 | % |
| Release from a latched start | 58.7 | 62.2 | 10.9 | us |
| Output noise, 10 Hz to 100 kHz, estimate from .noise | 431 | 408 | 472 | uVrms |
| VREF over mismatch, mean plus and minus three sigma, 27 C, 1.8 V | -1.16 to 1.20 | -1.05 to 1.36 | -1.26 to 1.05 | % of nominal |

| Parameter | Value | Condition |
|---|---|---|
| Nominal VREF | 1.241332 V | tt, 27 C, 1.8 V, settled, trim code 64 |
| Amplifier input offset, one sigma | 0.375 mV | tt, 30 seeds |
| PSRR at 10 kHz when hot | 47.6 dB | ss, 1.6 V, 125 C |
| Change of VREF from 1.6 to 2.0 V, -40 to 125 C | 0.0027% worst | ff_hot at 125 C |
| Start-up over 10 mismatch seeds | 34.5 to 43.0 us | ss_cold |
| Re-enable over 10 mismatch seeds | 35.5 to 44.0 us | ss_cold |
| Supply current disabled | 38 nA worst | ff_hot |

A peak of 0% means that VREF never rose above its settled value. The 1 ms ramp's peak is a miss at -40 C at every process since the trim DAC went in; the table gives ss_cold, the row's corner. The DAC's lvt switches conduct only late in the ramp when cold (at ss from VDD near 1.45 V), so while VDD rises the pair's gates lag their taps and VREF follows the supply up (0.68% at ss_cold before the DAC). Both figures come from the ramp bench at ss_cold with the core extracted, the 1.45 V with the DAC as a schematic and the 0.68% before the DAC; the project's record of design failures, under the slow supply ramp with lvt switches, gives them. The miss stands in the project's open items. The noise is more than twice the 200 uVrms goal. The 1x PNP's flicker noise and R1's thermal noise dominate at this current density, and they reach the output multiplied by 11 to 13.

### Accuracy and yield, model

The model gives VREF(T) for each of 5000 drawn parts from the spreads of its block benches: 64 PNP arrays, 64 resistor arrays and 240 amplifiers with their input quads, each instance with its own mismatch draw, at nine temperatures from -40 to 125 C. The PNP arrays' draws at -40 and 125 C are nearly uncorrelated, so each part's Vbe errors follow the covariance over temperature that the arrays give. The yield counts the parts that stay within 2% of nominal at every temperature from -40 to 125 C, at the corner's process and 1.6 V. Each corner runs on two seeds.

The table below is from the sign-off run of commit 1e76ad2, before the trim DAC. The run of fec547f, with the DAC's strings in the model's core, gives the same yields (99.96 to 100%, 99.98 to 100% and 99.92 to 100%) and a model that agrees with the transistors to 0.003 mV at every corner.

| Figure, model | tt | ss_cold | ff_hot |
|---|---|---|---|
| Yield, within 2% from -40 to 125 C at 1.6 V | 99.96 to 100% | 99.98 to 100% | 99.92 to 100% |
| Lower bound of the yield, 95% confidence | 99.86% | 99.89% | 99.80% |
| VREF one sigma at 27 C | 5.49 mV | 5.61 to 5.63 mV | 5.35 to 5.37 mV |
| Spread of VREF(125 C) - VREF(27 C), one sigma | 1.35 to 1.39 mV | 1.33 to 1.39 mV | 1.37 to 1.39 mV |
| Amplifier offset one sigma, from 240 amplifiers | 0.408 to 0.414 mV | 0.420 to 0.426 mV | 0.396 to 0.402 mV |
| 95% interval of that sigma | 0.375 to 0.455 mV | 0.386 to 0.467 mV | 0.363 to 0.442 mV |
| Resistor unit one sigma, from 64 arrays | 0.157 to 0.159% | 0.157 to 0.159% | 0.157 to 0.159% |
| Largest difference from the transistors' VREF(T) | 0.0036 mV | 0.021 mV | 0.0031 mV |

The range in each cell spans the two seeds. The one-sigma spread of VREF at 27 C, 5.4 to 5.6 mV, sits under the specification's budget of about 6 mV, and most of it is the amplifier's offset times 13. The model's VREF(T) agrees with the transistors' to within 0.021 mV at every corner, against the 3 mV allowed. The amplifier's offset sigma from 240 amplifiers is 0.40 to 0.43 mV, above the 30-sample figure of the table above (0.365 mV at tt); both sit within the other's confidence interval.

### Load on VREF

VREF must drive only a MOS gate and a capacitor in the range that the pin table gives. M_out is the core's only source and its current is the PTAT current, so VREF can't sink current and any DC load moves IPTAT and the first stage's tail with it. A load that sinks current from VREF adds to M_out's current and to IPTAT. A load that feeds VREF turns M_out off, and with it IPTAT, the tail and the amplifier. The start-up senses VREF only, so it does not kick while the load holds VREF near its value. The forced-current and resistive-load runs of `make force` (commit 1e76ad2, extracted core) show both:

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 uA forced into VREF for 50 us: VREF while forced | 1.93 V | 2.10 V | 1.63 V |
| the same: IPTAT while forced | 0.00 uA | 0.00 uA | 0.04 uA |
| the same: time from the removal until VREF stays within 1% | 39.0 us | 36.2 us | 37.1 us |
| 10 kOhm to a source at nominal VREF: VREF | 1.2418 V | 1.2383 V | 1.2364 to 1.2394 V |
| the same: IPTAT | 2.45 uA | 0.00 uA | 0.80 to 2.35 uA |
| the same: current into VREF | 0.00 uA | 0.34 uA | 0.42 uA |
| 50 kOhm to a source at nominal VREF: VREF | 1.2418 V | 1.2389 V | 1.2359 V |
| the same: IPTAT | 2.45 uA | 1.48 uA | 2.93 uA |

Ranges are the lowest and highest over the last 2 ms of a 3 ms hold; at ff_hot with 10 kOhm the part cycles between on and off. At tt the source sits within a microvolt of VREF, because the nominal is the settled VREF at tt, so the resistor carries nothing there. With 1 uA forced in, VREF at ss_cold sits above the 1.6 V supply, held by the junctions of the devices on VREF.

### External filter on VREF

The closed-loop output impedance has a negative real part over a band around the tail bias's 4 kHz low-pass, so VREF is not a passive output there. Within the stated load (a MOS gate and 3 to 24 pF) the loop holds every margin above. An external RC filter, which a user may add against the noise, needs a series resistor. These figures come from `make zout` on commit 9c3e3cb, the circuit of this datasheet (extracted core), with the next stage of the benches in place:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Most negative real part of Zout | -9.03 kOhm at 10.0 kHz | -6.77 kOhm at 7.8 kHz | -6.41 kOhm at 12.0 kHz |
| Band where the real part is negative | 1.0 to 34.2 kHz | 1.1 to 24.1 kHz | 1.9 to 37.3 kHz |
| Smallest resistor in series with 3 nF for a stable loop with 45 deg and 6 dB | 20 kOhm | 15 kOhm | 15 kOhm |
| 3 nF behind 1 kOhm: VREF 600 us after a 10 us ramp, and settling | 0.27 V, oscillates | 0.22 V, oscillates | 0.18 V, stays at 0.91 V |
| 3 nF behind 10 kOhm | 0.28 V, 1232 us | 0.23 V, 1754 us | 0.19 V, 1728 us |
| 3 nF behind 100 kOhm | 0.50 V, 726 us | 0.32 V, 1215 us | 0.28 V, 1547 us |
| 1 nF behind 10 kOhm | 1.241 V, 423 us | 1.166 V, 603 us | 1.232 V, 585 us |
| 100 pF behind 10 kOhm | 1.242 V, 90 us | 1.239 V, 100 us | 1.236 V, 71 us |

Settling is the time from the end of the ramp until VREF stays within 1% of its final value. Stability is decided by a 50 nA kick into VREF from the operating point, because with 3 nF the open loop has poles in the right half-plane and the loop bench's phase reading wraps past 180 degrees. The margins are read as distances from the critical point. With 3 nF directly on VREF, or behind 1 or 3 kOhm, VREF oscillates at every corner; at ff_hot behind 1 kOhm it does not start, and stays at the start-up's trip. At tt with 3 nF behind 10 kOhm the kick grows, while the start-up into the same filter settles, so that filter sits on the stability boundary. We state 20 kOhm as the smallest series resistance. The start-up current is bounded, so a nanofarad filter adds about a millisecond to power-up.

![Output impedance](zout.png)

Real part of the output impedance at VREF against frequency at the three corners, extracted core, from the same run.

## Trim mode

The code on t0 to t6 is static. Code 64 is the untrimmed reference, for which every figure above holds. The figures below come from the same sign-off run, with the core extracted and the DAC a schematic, unless a line names the model.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Range at 27 C and 1.8 V, code 0 / code 127 from code 64 | -3.82 / +4.32 | -3.81 / +4.32 | -3.83 / +4.34 | % of nominal |
| Mean step at 27 C and 1.8 V | 796 | 795 | 799 | uV |
| Largest step at 27 C and 1.8 V | 0.074 | 0.075 | 0.074 | % of nominal |
| Smallest step at -40 / 27 / 125 C | 541 / 689 / 885 | 508 / 686 / 891 | 541 / 688 / 884 | uV |
| Supply current at code 0 / 64 / 127 | 4.78 / 5.08 / 5.42 | 3.34 / 3.55 / 3.80 | 7.31 / 7.74 / 8.22 | uA |
| Phase margin at code 0 / 127, 6 pF | 78.1 / 83.8 | 83.4 / 88.4 | 68.2 / 73.9 | deg |
| Phase margin at code 0 / 127, 24 pF | 58.6 / 65.8 | 68.0 / 74.9 | 48.8 / 55.3 | deg |
| PSRR at 10 kHz at code 0 / 127 | 47.4 / 47.1 | 50.4 / 50.9 | 47.2 / 46.8 | dB |
| Start-up after a 10 us ramp at code 0 / 127, -40 C | 33.7 / 32.0 | 39.5 / 38.7 | 31.6 / 28.7 | us |
| VREF moved by the switches' junction leakage at code 0 / 64 / 127 | | | -68 / +111 / +127 | uV |

The supply current is at each corner's own supply and temperature, and the leakage at ff_hot only, where it is largest (0.08 to 0.11 of a step). The range and the steps are taken at 27 C and 1.8 V at each corner's process, and the step grows with absolute temperature like the errors that the trim corrects. The smallest step is the one where the fine string returns to its bottom tap and the coarse tap moves one unit, because a coarse unit is 7.94 fine units at -40 C and 8.12 at 125 C (tt, from the model's block bench of the DAC). Every step of every code rises at -40, 27 and 125 C.

![VREF against trim code](trim_codes.png)

VREF against the trim code at 27 C and 1.8 V at the three corners, extracted core, from the trim_codes bench of `make plots`.

### Test procedure

A part is trimmed at 27 C and 1.8 V (benches/trim_procedure.sp, one mismatch sample a run):

1. Wait 1 ms after the supply has reached 1.8 V, then read VREF at code 64.
2. Read VREF at codes 60 and 68, and take the step as a eighth of their difference.
3. Set code 64 + round((target - VREF(64)) / step), clipped to 0 and 127, and read again.
4. Move one code at a time towards the target while that lowers the error, and keep the best code.

The target is the nominal VREF raised by 0.186%, which centres the typical part's box from -40 to 125 C about nominal, because VREF(T) peaks near 45 C. The wait covers the slowest approach of VREF to its final value after power-up, which comes through the tail bias's 4 kHz low-pass:

| Time after a 10 us supply ramp until VREF stays within | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.1% of its final value | 139 | 143 | 110 | us |
| 0.01% of its final value | 242 | 265 | 197 | us |

These come from the operating bench at each corner's own supply and temperature. At ss and 27 C, 1.8 V, the 0.01% time is 292 us, and 301 us on the slowest of 10 mismatch samples (procedure bench, commit 7e744de).

### Trimmed accuracy

| Over 30 mismatch samples, trimmed at 27 C and 1.8 V | tt | ss_cold | ff_hot |
|---|---|---|---|
| Error at 27 C against the target, mean plus three sigma of its magnitude | 0.040 | 0.042 | 0.042 | % of nominal |
| Box from -40 to 125 C, mean / sigma | 0.286 / 0.075 | 0.286 / 0.083 | 0.310 / 0.080 | % of nominal |
| Box from -40 to 125 C, mean plus three sigma | 0.511 | 0.536 | 0.550 | % of nominal |
| Highest / lowest VREF over the 30 parts and temperature | +0.31 / -0.44 | +0.30 / -0.48 | +0.33 / -0.47 | % of nominal |
| Codes found | 54 to 79 | 51 to 77 | 56 to 81 | |

The box is the largest deviation of VREF from nominal from -40 to 125 C at 1.8 V at the code found. Mean plus three sigma stays under 0.75% at every corner; the 0.5% stretch goal is missed by 0.011 to 0.050%. The trim corrects the amplifier's offset, which stays nearly constant over temperature, with a step that is PTAT, so a part that needs many codes from 64 is left with a tilt: its span from -40 to 125 C grows by about 0.02% for each code.

The model trims its 5000 parts a sample the same way (`python3 -m model trim`, two seeds a corner in the same run):

| Model, 5000 parts on each of two seeds | tt | ss_cold | ff_hot |
|---|---|---|---|
| Parts within 0.75% after trim | 99.98 / 100% | 100 / 100% | 99.96 / 100% |
| Box, mean plus three sigma of each part's largest deviation | 0.528 / 0.547% | 0.551 / 0.564% | 0.528 / 0.549% |
| Error at 27 C, mean plus three sigma | 0.044% | 0.044% | 0.044% |
| Fine step at 27 C | 0.794 mV | 0.800 mV | 0.794 mV |
| Target above nominal | 0.190% | 0.177% | 0.203% |

The model's box, taken the same way as the transistors' (each part's largest deviation, mean plus three sigma), is 0.017 to 0.036% wider than the 30 transistor samples at tt, 0.015 to 0.028% wider at ss_cold and 0.001 to 0.022% narrower at ff_hot, within the scatter of 30 samples (about 0.04% here). Both leave at least 0.19% to 0.75%. The model centres its target on each corner's mean curve (0.177 to 0.203% above nominal), where the transistor procedure uses the typical part's 0.186% at every corner.

## Curves

![VREF over temperature](vref_temp.png)

VREF over temperature at the three corners, with the extracted core (solid, the tempco bench run inside the model bench) and the model (dashed), from the model bench of `make plots`. The two curves lie within 0.003 mV of each other.

![Model yield](yield.png)

The model's 5000 parts at 1.6 V on the corner and seed with the lowest yield (ff_hot, second seed), from the yield bench of `make plots`. Each part is placed at its largest deviation from nominal over -40 to 125 C, so the histogram has two humps, the parts that stray highest and those that stray lowest. The dashed lines are the 2% limits.

![Start-up](startup.png)

VREF after a 10 us supply ramp at each corner, at -40 and 125 C, extracted core, from the startup bench of `make plots`. Without mismatch, VREF comes up from below and never rises above its settled value. Over mismatch at -40 C a part can rise well above its settled value during start-up or re-enable before it settles. The kick lifts VREF to its trip, 0.6 to 1.0 V, and lets go before the input pair is fully biased, so VREF pauses or dips for a few microseconds before the amplifier takes it the rest of the way. The bench runs to 500 us; the plot shows the first 80 us.

![PSRR](psrr.png)

Supply rejection at VREF against frequency at the three corners, extracted core, from the psrr bench of `make plots`.

![Loop gain](loop.png)

Loop gain and phase by Middlebrook injection at the amplifier output with the filter at 3 pF (dotted), the specified 6 pF (solid) and 24 pF (dashed), extracted core, from the loop bench of `make plots`. The crossover is 58 to 100 kHz and moves little with the load, and the phase stays above -126 degrees everywhere below it. The gain stays at least 14 dB under one wherever the phase is past -180 degrees.

![Output noise](noise.png)

Output noise density at VREF, an estimate from .noise with the extracted core (solid) beside the model's estimate from its block benches' densities (dashed), from the noise and model benches of `make plots`. The model leaves out the loop's roll-off, so it reads high above 10 kHz; its 10 Hz to 100 kHz totals are 495, 483 and 516 uVrms at tt, ss_cold and ff_hot.

## The drawn core

Each block is drawn by a Magic Tcl script from the kit's own devices and passes DRC in Magic and KLayout and LVS in netgen.

![PNP array](pnp_array.png)

pnp_array, 32.5 x 32.5 um: a 5x5 grid of pnp_05v5_W3p40L3p40, the 1x unit at the centre, the 8x units around it and a ring of 16 dummies.

![Resistor array](res_array.png)

res_array, 57.2 x 252.2 um: 48 res_high_po units of 0.69 x 240 um in one row, dummy, ABBA halves mirror-symmetric about the two R1 units, dummy. R2b's bottom (b_top) and R1's top (b_bot) leave the row on their own stubs, for the trim's coarse string.

![Input quad](input_quad.png)

input_quad, 46.1 x 53.6 um: the nfet_01v8_lvt pair in two rows, D A B D over D B A D, with dp and dn routed alike.
