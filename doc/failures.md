# Design failures

Each note gives what failed, why, and what was changed. The notes up to the first landing were met on the schematic. From the note on the starved resistor tail on, the figures come with the PNP array, the resistor array and the input quad extracted, unless a note says schematic or names the design review's own build of the circuit. The figures come from the project's benches and from one-off decks run while designing (a pulse into vref, g forced to ground, a probe on the tail bias, a 1 ms supply ramp), which are not kept in the project. Phase margins and Miller margins in the notes before "Loop benches with the wrong sign of the current injection" were read with that wrong sign and are too high; the note gives the corrected figures.

## Regular PMOS left no headroom

The first amplifier used pfet_01v8 for the load, M_out and the mirrors. At these currents that device needs a Vsg of about 1.1 V (tt), so g sat near 0.65 V at 1.8 V and the cascode stack had no room left at 1.6 V. Every PMOS is now pfet_01v8_lvt (Vsg about 0.65 V for an M_out unit at tt). The price is twice the Vth mismatch, which the load pays for with area and degeneration.

## Input pair in the triode region

With the cascode gate made by a strong-inversion NMOS diode, dp sat only 0.07 V above the tail node at tt and the loop gain collapsed to about 40 dB. The cascode gate now comes from a tap on R2a (see the next note), which puts dp about 0.17 V above the tail at tt.

## Cascode bias that followed g

A PMOS copy of M_out into an NMOS diode made the cascode gate. A step on g moved the gate about four times as much the other way, dp followed, and Cc on dp pulled g further in the same direction. From its operating point the reference broke into oscillation within a microsecond. The cascode gates are now biased from node vtap of the resistor string, 9 units above va, which does not depend on g.

## Tail bias loop

The tail current followed g through a bias mirror. A change of the tail reaches g at once through the dp side and late through the load diode on the dn side, so the loop through the tail is positive, with a gain near C(d2)/C(g); the load's gate area is large to keep its offset small. With nbias held by an ideal source the circuit was stable, which located the loop. A first fix (3 pF from g to VDD and a low-pass on the bias leg) held the operating point, but the capacitor on g pulled the output pole down to about 94 kHz: a 20 nA pulse into vref grew into a 60 kHz oscillation and the loop bench read -33 degrees. Filtering the tail bias far enough looked like it would take nanofarads. The tail then became a res_high_po resistor (0.35/150), whose current follows the input common mode (0.9 to 1.6 uA over the corners), until the third attempt below.

## Mirrored tail tried again with a slow loop

To keep the tail on the PTAT mirror as the specification describes, the mirrored tail was tried once more with the tail loop swamped instead of removed: 6 pF from g to VDD, Cc raised to 10 pF, and the bias-leg low-pass at node x. That version was stable (phase margin 73 to 76 degrees, a 20 nA pulse into vref rang down), but the loop's crossover fell to 16 kHz and PSRR at 10 kHz dropped to 40.1 dB at tt and 36.3 dB at ss_cold, under the 40 dB row. The resistor tail stayed for the first landing.

## First stage latched with VREF at the rail

A degenerated load can carry at most about (VDD - Vsg)/RD, near 5 uA at 1.6 V. When the start-up pulled g low, the mirrored tail took tens of microamps, both load diodes collapsed, and the first stage held g near ground with VREF at the rail. The resistor tail of the first landing could not grow with g, so this state went away with it (the third attempt below removes it another way). A first resistor tail of 2.9 uA (0.35/60) was too much for the load at ss_cold (d2 at 0.33 V, the dn cascode in triode, PSRR 6 dB); 0.35/150 leaves the load its 0.95 V of Vsg at -40 C.

## Resistor tail starved when hot

The resistor tail's current is the input common mode minus the pair's Vgs over 148 kOhm, and Vbe1 falls faster than Vgs, so the tail carried about 0.9 uA at 125 C against 1.6 uA at -40 C. The loop's crossover fell from about 115 kHz to 24 kHz, and PSRR at 10 kHz at ss, 1.6 V and 125 C was 40.06 dB on the schematic. The third mirrored-tail attempt below removes the cause: a PTAT tail keeps a weak-inversion pair's gm, and with it the crossover, nearly constant over temperature. The psrr_hot row now reads 47.8 dB there with the core extracted.

## Third mirrored tail: a low-pass in the bias path, and no degeneration in the load

The third attempt started from the analysis of the first two. The tail loop's DC gain is near 1 + gm RD, and above the d2 pole its gain is near C(d2)/C(g), so neither a capacitor on g nor the main loop alone can hold it. Instead, nbias reaches the tail gates through a low-pass, and the start-up kick shorts the low-pass so the tail comes up with the core. Breaking the loop at the tail gates (bench tail_loop, main loop closed) gave, at tt, ss_cold and ff_hot, on the schematic with a tail of two units and Cc of 3 pF:

| Low-pass | Largest tail-loop gain | Transient from a supply ramp |
|---|---|---|
| none | | VREF oscillated between 1.54 and 1.84 V |
| 1 MOhm, 1 pF (160 kHz) | +2.4 to +4.1 dB | oscillated |
| 1 MOhm, 3 pF (53 kHz) | -3.7 to -5.4 dB | settled |
| 1 MOhm, 10 pF (16 kHz) | -8 to -15 dB | settled |

The 16 kHz low-pass was kept. With the load still degenerated (167 kOhm), the part latched from the supply ramp with VREF at the rail (1.78 V at tt, 1.585 V at ss_cold), because the tail copy of M_out with g at ground draws several times what a degenerated load can carry. Three fixes were tried. PMOS diodes across the degeneration resistors did not help, because the load devices themselves then limit. A bias copy degenerated by 250 kOhm still latched (VREF 1.779 V). An lvt switch under the tail, gated by g, made a new stuck state with g at 0.55 V and VREF at 1.765 V. What worked was removing the degeneration. With g at ground the tail copy would draw tens of microamps, but the tail node sits at va minus the pair's Vgs, so the tail devices drop into triode and the tail stays within what one undegenerated 24/24 side can carry (5.7 against 15.6 uA at ss, 1.6 V and -40 C in the review's build of the circuit). The first argument, that the load always outgrows the tail copy, was wrong by about three: the copy is a W/L of 0.5 times three against 1 for one side, and in a latch the whole tail goes through one side. The latch bench, which starts with g, d2 and the tail at ground and VREF at 1.6 V, stays latched at tt and ss_cold with the degenerated load and recovers in 37 to 46 us without it.

The load lost its degeneration, so it got more area for offset: 24/16 gave an offset sigma of 0.415 mV on the schematic, and 24/24 gives 0.377 to 0.389 mV with the present 1.5 uA tail (the 30 samples change as devices are added), against the 0.36 mV stretch goal, which stays listed. The larger load lowered the mirror pole, and the phase margin at ff_hot fell to 49.8 degrees. Cc went from 3 to 4 pF and the feed-forward capacitor across R2b from 12 x 12 to 15 x 15 um, which gives 60 degrees at ff_hot with the core extracted.

## Start-up with a live tail

With the low-pass bypassed while kicking, the tail was fully on during the kick, unlike the resistor tail, which starved at low VREF. The rise of VREF pumped dp up through Cc, which cut off XMC1, and the dn side then pulled g up through the mirror against the replica switch, so the kick stalled. The feed-forward capacitor across R2b made it worse, because it makes vb lead va during the rise: at 17 x 17 um the re-enable after 10 us of disable took up to 49.7 us over 10 seeds at ss_cold, and at 12 x 12 um the phase margin at ff_hot fell to 49.5 degrees, so it is 15 x 15 um. A review of the plan then found, at the skew corner sf when cold, start-up near 52 us and re-enable near 57 us in its own build of the circuit. Our benches gave 49 us and 68 us there.

Several changes were tried and dropped:

| Change | Result |
|---|---|
| Tail held off during the kick by pulling nbias to ground | no tail at release; VREF cycled around the trip (0.84 to 0.98 V after 150 us) |
| Low-pass without the bypass | start-up of 52 to 70 us at ss_cold |
| NMOS gated by VREF in the bias branch | start-up of 77 us at ss and -40 C |
| Switch tying dp to dn while kicking, tail live | start-up at ss_cold 33 us instead of 38.5 us, but 20% overshoot at ss and -40 C |
| Two sink devices instead of three | no gain at sf_cold, 17% overshoot at ff and -40 C |
| Switch tying dp to dn with the tail switch below | overshoot 4.9% instead of 7.1%, but the operating point of the AC benches fell into a state at the start-up trip (VREF 0.815 V) at ss_cold, so it went |

Two causes were found in the end. First, the tail must be off while the kick lasts: a wide switch under the tail, driven by kickb, opens it, and kickb rises just before the kick lets go. Second, at sf and -40 C the kick still stalled after a short disable, because the load's diode node d2, left without current when EN fell, drifts up only by the load's own subthreshold current and was still at 0.9 to 1.0 V ten microseconds later. The load then pushed g up against the next kick. A PMOS pulls d2 to VDD while EN is low. With both, re-enable at sf_cold takes 35 us instead of 68 us, and start-up and re-enable take at most 35 and 31 us at the three corners, with the core extracted. The kick sink went from four l=20 devices to three on the way, which took re-enable over 10 seeds at ss_cold from 46.9 to 44.1 us before the two fixes above.

## IPTAT ratio off by a quarter

A single 10.4/4 PMOS for the IPTAT copy gave 1.91 uA instead of 2.5 uA, because a narrow lvt PMOS has a Vth some 40 mV lower than a wide one. The copy is now ten 1/4 units, the same device as the two M_out units.

## Feed-forward capacitor across R2b too small

With 10 x 10 um across R2b the vb pole and zero did not meet, and the margin at tt was 49 degrees. A pole-zero pair cancels when CF/(CF + Cnode) equals the node's divider ratio (0.119 at vb, with about 2.3 pF of pair gate on the node). 12 x 12 um gives 61 degrees.

## Start-up overshoot and relaxation

The first start-up pulled g to ground through an NMOS while VDD was still ramping. M_out then drove VREF to the rail, the amplifier turned M_out fully off, and VREF fell back through the core to the start-up trip, so the loop relaxed instead of settling. The kick now goes through a replica of M_out: a switch ties g to a diode-connected copy of M_out that a long NMOS stack sinks 0.4 to 1.9 uA from, so M_out carries a bounded copy of that current and VREF rises from below.

## Sense inverter that could not trip high enough

With a PMOS gated by VREF in the sense inverter, the trip stayed near 0.6 V at ss, -40 C and 1.6 V whatever the NMOS size, right where the core error is only about three sigma of offset. The inverter load is now a long PMOS with its gate on vss, and the trip sits at 0.83 to 0.97 V over the corners.

## Switch and sink released together

With the replica switch and the sink on the same signal, the sink faded first at release, the replica lifted g, and the part parked at the trip (1.0 V at tt). The sink now runs from kick2, an inverter with a high threshold after the switch drive, so the switch opens first.

## Replica at half of M_out

With the replica at half of M_out, M_out's current during the kick was too small at 125 C, and ss at 125 C parked at 0.93 V, below the trip. The replica now equals M_out and the trip was lowered.

## Kick NMOS in a broken model bin

The first kick NMOS was 0.42/20. In that bin the ss model has a negative output conductance near zero Vds, and every ss run either stopped or fell into a false latched state (VREF 1.585 V, g 0.08 V, 70 uA). No device in the start-up is now narrower than 0.55 um at a length above 8 um.

## Leaking start-up switch at ff and 125 C

A single lvt switch (1/0.5) between g and the replica leaked 12 nA into g at ff and 125 C. That is an amplifier offset of 1.3 mV, and VREF at 125 C fell 17 mV, which made the box temperature coefficient 105 ppm/C at ff_hot. The switch is now two lvt devices of 1/2 in series; the offset at ff and 125 C is 0.16 mV and the coefficient 33 ppm/C.

## Settling measured against a stale name

In the first start-up bench a measure named vref replaced the node vector vref, so an oscillating run reported settle_us = 0. The mean is now measured as vref_final.

## Loop benches with the wrong sign of the current injection

The loop and miller_loop benches combined Middlebrook's voltage and current injections with the current ratio taken as -i(vinj)/(1 - i(vinj)). Both shares of the injected current leave the probe's node, so the ratio takes no minus sign. The wrong sign showed up in the datasheet's loop curve: past the first -180 degree crossing the gain rose again to -1.5 to -2 dB near 800 kHz, which a passive network can't do. On a known three-pole loop the old formula reads 55.6 degrees of phase margin where the loop has 29.8. With the sign corrected, the design of the previous landing had 49.1 degrees at ff_hot against the 50 degree row, and a Miller margin of 44.1 degrees at ss_cold against 45. Both rows had been passed on a wrong figure. The review's row W5, whose own build read 48 to 51 degrees at ff, was nearer the truth than our benches.

tests/test_loop_measure.py now runs each bench's measuring lines on a known loop (tests/cases/loop_known.sp and miller_known.sp) and checks the phase margin, the gain margin and the Miller margin against the exact answer to 0.2 degrees and 0.1 dB; the old sign fails both.

## Cascode gates that carried VREF

The cascode gates sat on vtap, which carries 0.43 of any swing on VREF. Through XMC1 and Cc the output then follows that swing in phase, a positive feed-forward that cut the loop's effective Miller capacitance and its phase margin at ff. With the gates held still in a scratch run, the margin at ff_hot rose to 74 degrees, which located the path. A first fix, 0.47 pF from the gates to vss (XCN, a pole near 370 kHz against vtap's 0.9 MOhm), gave 52.6 degrees at ff_hot but 49.9 degrees at ff, 1.6 V and 27 C, and a larger capacitor slowed the start-up at sf and -40 C to 54 us. The gates now sit behind 2 MOhm of res_high_po with XCN, a pole near 120 kHz. Quiet gates raise the effective Miller capacitance, so Cc went from 4 to 2.9 pF to keep the crossover and the start-up, and CFB from 0.47 to 0.67 pF for phase lead at ff. The phase margin is now 57.8 degrees at ff_hot and at least 52.7 degrees at every crossing of `make crossings`, and the gain margin 17 dB or more.

## The behavioural model

These came up while the model, its block benches and its tests were built. The figures come from the model's command benches on the extracted core.

### Mismatch deck that took a minute and a half

The yield's amplifier deck first held all 40 fixture instances. ngspice spent 75 s setting it up, against 2.5 s for 10 instances and 13 s for 20, because with mismatch on every device gets a model of its own and the set-up time grows faster than the square of the device count. The 40 instances now run as four decks of 10, each with its own seed (1000 times the sample's seed, plus the deck's number). A yield run takes about 15 s.

### Seed given after the header

In a trial run outside signoff, a seed line placed after the corner's header left the mismatch draws unchanged: ngspice keeps the first seed it reads. The deck's seed line now comes before the header, and the yield command stops if two decks return the same offsets, so a seed that does not take can't pass as four independent decks.

### Offset gain taken as twelve

The model's first test expected a 1 mV offset to move VREF by 1 + R2/R1 = 12 mV. The model gave 13.0 mV, and the model was right. Each PNP's re = VT/I (96 kOhm at 27 C) sits in series with R1 and with R2, so the gain is (1 + re/R2)(1 + (R2 + re)/R1), which is 13.03 for the ideal core of the test. The test now derives that figure, and the same factor sets how far each string's error moves VREF.

## Loop and start-up beyond the specified conditions

These notes come from the review of the loop and start-up beyond the rows' conditions. Unless a note says otherwise, the figures come from the project's benches with the PNP array, the resistor array and the input quad extracted and the other blocks as schematics, run with `signoff sim` while designing; the loop figures at 3 and 24 pF are the loop bench with its `filter_pf` parameter.

### Tail loop with a DC gain near one

With the filter at 24 pF the phase margin was 20.1 degrees at tt and 10.4 at ff_hot, and the phase at ff_hot already sat at -126 degrees at 10 Hz. The tail copies g through the bias mirror, and the pair's output follows the load diode's Vsg when the tail moves, so the two exponential laws cancel and the positive tail loop's DC gain comes out near one. We read it from the main loop's gain at 1 mHz, live and with the tail frozen by 1 F on nbias: 0.84 at tt, 0.83 at ss_cold and 1.02 at ff_hot. At ff_hot that is an open-loop pole in the right half-plane and a conditionally stable loop. Four attempts:

| Attempt | Phase margin at 3 / 6 / 24 pF, tt | ss_cold | ff_hot | What went wrong |
|---|---|---|---|---|
| Low-pass on nbias from 1 to 4 MOhm (4 kHz) | 86.6 / 82.8 / 61.0 | 92.2 / 89.6 / 72.9 | 77.7 / 73.5 / 51.4 | rows met, but the DC gain stayed at 1.02 and the phase at 10 Hz at -125 degrees at ff_hot |
| plus eight bias units over one 166 kOhm resistor, a fourth tail unit | 81.1 / 75.9 / 54.7 | 89.0 / 84.9 / 65.8 | 73.4 / 68.7 / 49.7 | the tail grew to 2.45 uA, the crossover to 135 kHz and the supply current from 5.15 to 5.82 uA |
| six degenerated units, three tail units, back to 1 MOhm | 82.5 / 76.3 / 40.5 | 90.1 / 86.3 / 59.1 | 72.6 / 65.8 / 29.5 | degeneration alone leaves the rest of the loop in band |
| six degenerated units, three tail units, 4 MOhm | 87.4 / 84.1 / 65.8 | 92.5 / 90.3 / 76.7 | 78.7 / 75.0 / 56.1 | kept |

With the kept version the tail loop's DC gain is 0.54 at tt, 0.79 at ss_cold and 0.58 at ff_hot, and the lowest phase below the crossover is the phase at the crossover itself. With 60 pF the phase margin is 42.6 degrees at tt and 34.6 at ff_hot, and a 50 nA load step at ff_hot with 60 pF swings VREF by 1.0 mV and settles with no ringing that the step bench can see.

The degenerated copy costs supply rejection, because its current now follows VDD through the resistor. PSRR at 10 kHz went from 51.1, 49.3 and 51.5 dB at tt, ss_cold and ff_hot to 50.1, 47.7 and 51.2 dB, and at ss, 1.6 V and 125 C from 49.3 to 46.1 dB, still 6 dB over the 40 dB row. A larger resistor would take the tail loop's gain further down and the rejection further with it.

### Start-up with the degenerated bias

The first runs with the degenerated copy overshot badly: VREF peaked 39% above final at tt and -40 C and 54% at ff_hot and -40 C, and the start-up took 70 us at tt. The degenerated copy gives only about 1 uA while the kick holds g, which charged the 10 pF on nbias too slowly, and the tail was still starved when the kick let go. Nothing then pulled g up, and VREF ran to the supply. Shorting the degeneration while kicking fixed -40 C but charged nbias for about three times the kick current, and the tail came out of the kick several times too strong at ff_hot (nbias 70 to 130 mV over its final value), with VREF 15% high at ff_hot and -40 C and 8% at 125 C. Two plain M_out units that join the copy only while kicking charge nbias for the same current as the design before degeneration did.

### Overshoot after the kick

The landed design overshot by 6.2% at ff_hot and -40 C (4.8% at 125 C) in the startup bench, and by 12.7% at ff with high R and C in the review's runs. During the kick the first stage was off and the load's diode d2 sat at VDD. When the kick let go, the dp side pulled g down with nothing against it until the tail had brought d2 down through its 3 pF of gate, and VREF rose at up to 0.36 V/us meanwhile. Attempts, on the startup bench at the three corners and both temperature ends:

1. d2 tied to g through a short switch while kicking. The load's two sides then carry the kick current as diodes beside the replica, M_out gets a fifth of it, and the kick stalled below the trip at four of the six runs.
2. The same through a long switch (0.42/20). The overshoot at -40 C was gone, but at ss_cold the start-up took 80 us and at ff_hot and 125 C VREF peaked 10.7% high.
3. A resistor-defined kick current, with the tie of attempt 1, to keep the kick's spread over the corners smaller. The kick stalled at ss_cold.
4. XMP1 cut off g by a switch and d2 held by one tail unit while kicking, with the tail still off. No run overshot by more than 0.54%, but where the pair was still off at the release XMP1 lifted g, VREF fell back under the trip and the kick came again. Start-up took 44 us at ss_cold and re-enable over ten seeds up to 50.06 us, over the 50 us row. Half a tail unit on d2 instead let VREF peak 2.9% high at ff_hot and 125 C.
5. As 4, with the tail running through the kick (kept). The kick no longer chatters, every start-up and re-enable peaks under 0.02% above final, settling takes at most 39.3 us at ss_cold and 42.3 us over ten seeds, and a 1 ms supply ramp peaks 0.47% high at ff_hot.

The switch in XMP1's drain moved VREF at tt by -0.8 mV, a systematic offset of about 36 uV. A matching always-on switch on the diode side did not change it, so it was left out, and the recorded nominal VREF was taken again.

### Shutdown current through the load hold

The first load hold had no gate of its own on EN. While EN is low the kick is on and nbias decays only slowly through the bias diode, so the hold drew 53 nA at tt and 108 nA at ff_hot, over the 0.1 uA row, and the enable bench withheld its figures. An EN-gated device in the hold's stack (XMKE) removed it.

### Bench repairs

- The dead output device's patch failed to apply without fuzz after 19 lines were added above M_out and the Miller comment changed. Every patch is now checked by tests/test_faults.py, and `make faults` rewrites their context after a circuit change.
- The load-step bench first read each step from VREF itself. meas keeps seven significant digits, so a drift between two windows read as exactly zero, and neither `.options measdgt` nor `set measdgt` changed that. The bench now measures the deviation from the nominal VREF, which leaves nanovolts of resolution.
- Per-step figure names built inside a foreach loop (`"${step}_mv"`) did not come out as usable names in echo. The figures now go into indexed vectors and are echoed as named scalars.
- The first resistive-load deck drove both load switches from one source with two thresholds, so its second window had 10 kOhm and 50 kOhm in parallel. Each resistor now has its own run.
- With a 200 us hold, 50 kOhm at tt looked harmless on the landed circuit (0.06 mV low, IPTAT 2.44 uA). Longer runs showed M_out turning off after about 300 us and then a relaxation oscillation. The resistive runs now hold the load for 3 ms and report the range.
- With uic, the latch bench never started latched: at its first point g was already at 1.0 V and d2 at 1.8 V. Without uic the .ic nodes are held for the operating point, and the bench withholds recover_us unless every held node starts within 1 mV of its .ic value.

## The model's repairs, the supply switch and the settled readings

These notes come from the work on the model's mismatch over temperature, the trim's prediction and the repairs after the review of the loop and start-up work. Transistor figures come from the project's benches with the PNP array, the resistor array and the input quad extracted and the other blocks as schematics; model figures say so.

### Start-up switch whose drop followed the supply

At ss_cold the supply rejection at 100 Hz was 52.7 dB and at 1 kHz 52.5 dB, against 88 dB at tt, and settled VREF moved 0.19 mV from 1.6 to 2.0 V. XMKP, the switch that cuts the load's output side off g while kicking, had its body on VDD, so the body effect raised its threshold, and with its gate near 0 V its drive was g less that threshold. At ss_cold and -40 C it dropped 32 mV, and that drop followed VDD and took XMP1's drain with it. Four attempts:

1. A matched always-on twin of XMKP in the diode branch, gate on vss (w=2 and l=0.5, then w=4, 8, 20 and l=1). From a transient's state it gave 75.1 / 67.8 / 47.7 dB at 100 Hz, 1 kHz and 10 kHz at ss_cold, but with the nodesets of benches/nodeset.sp the DC solution at ss_cold fell on the start-up trip (VREF 0.816 V), so the psrr bench withheld its figure and the tempco sweep ran at 0.80 to 0.82 V. The nodesets put va and vb at 0.6 V, where they sit at 0.77 V at ss_cold, and the first Newton solve then leaves the branch to gmin stepping.
2. XMKP and a twin moved to the VDD side of each load half: the same landing on the trip branch.
3. A wider XMKP with its body on VDD: w=10 gave 57.5 dB at 1 kHz, under the 60 dB now asked, and w=20 61.7 dB for ten times the gate area on g.
4. XMKP in its own well on its source (pg), w=4 and l=0.35: 82.7 / 66.5 / 46.0 dB at ss_cold, but the 10 kHz figure fell 0.4 to 0.8 dB at every corner through the switch's gate area between g and kick2. At w=2 (kept) the drop is 5.8 mV at ss_cold and 2.6 mV at tt, the rejection 75.9 / 66.5 / 46.5 dB at ss_cold, and the 10 kHz figures move under 0.3%.

The new rows psrr_1k (60 dB at 1 kHz) and line_regulation (0.01% from 1.6 to 2.0 V at -40, 27 and 125 C) catch the old switch: 52.5 dB, and 0.0157% at ss_cold and -40 C. At 27 C alone the old switch gave 0.0024%, so the row reaches both temperature ends.

### VREF read before it had settled

The operating, startup, enable and latch benches read VREF 140 to 250 us after the supply ramp or the enable edge. Since the tail's 4 kHz low-pass VREF comes within 0.01% of its DC value only 200 to 270 us after a 10 us ramp, so at tt the operating bench read 1.240411 V where the DC operating point gives 1.241787 V, and the recorded nominal sat 1.4 mV (0.11%) low. The benches now run to 500 us or more (the enable bench to 600 us) and read their final value over the last 10 us, 480 us after the edge, where VREF is within 0.0003% of the DC value at every corner. The operating bench checks that against an operating point at the same supply (row settled_vref), and the nominal was taken again. Judged against the settled value, start-up at ss_cold and -40 C takes 40.3 us, not 39.3. The longer runs cost nothing, because the print step went from 20 to 50 or 100 ns: the operating bench takes the same 5 s at tt.

### Test command that needed CI's packages

In a fresh clone with a fresh Python environment `make test` stopped with "No module named pytest", because only .ci/run installed requirements.txt. `make test`, `make signoff` and `make plots` now install it first, once for each change of the file.

### The model's repairs

- The transistors' spread of VREF(125 C) - VREF(27 C) was first counted at 8.9 mV at ss_cold, because 3 of the 40 tempco samples leave the operating branch mid-sweep. The spread script now leaves out the samples whose tc_ppm the bench withheld, and counts them.
- 27 C could not join the mismatch temperatures of the PNP arrays' deck, because a DC temperature sweep can't step unevenly and the file came back a row short. Each temperature is now its own operating point.
- The trim's clamping test first held the clamped error to 5%, which failed because the step changes by about 10% over the code range. It holds 15%, which still catches a factor of 2 or a swapped sign.
- signoff runs a sample count of 0 or of 2 and more, so `make trim-prediction` runs two seeds at each corner and prints both.

### Loop margins with a large external filter

With 3 nF on VREF the loop bench's reading of the phase margin gave 265 to 443 degrees, or 95 degrees after wrapping, while the circuit relaxed with 65 mV swings. The open loop then has poles in the right half-plane, which show as a phase climbing through +180 degrees. The zout decks read each margin as the distance from the critical point and decide stability with a closed-loop kick of 50 nA. Their first kick windows, 100 to 300 us against 800 to 1000 us, fell between the swings of a 540 us relaxation and called it decaying; 400 us windows in a 1.5 ms run do not.

### Start-up, re-enable and latch release at the skewed cold crossing

`make crossings`, run again on the landed circuit, found four rows missed at crossings that the corners don't cover: start-up 52.1 us and re-enable 53.5 us at sf, 1.6 V, -40 C with high R and C, the latch release 125.3 us there, and the load step's error after 20 us 0.0513% at fs, 1.6 V, -40 C. The start-up and re-enable misses were there before the settled readings too (50.6 and 51.5 us, judged against the old final value). At sf the kit's lvt PMOS threshold sits 0.149 V high and the NMOS is slightly fast, so sf is the slow PMOS corner, not the slow NMOS one. The kick's switch stack (XMKS and XMKT, lvt PMOS with their bodies on VDD) then passed only nanoamperes with g near 0.76 V, g never reached the replica's level, and M_out kicked with no more than its final current. VREF stalled near 0.6 V until the first stage pulled g down, and then left vb 35 mV above va through CFB. A 1.45 times larger sink changed nothing there and let VREF peak 21% high at ff_hot and -40 C. In the latch bench nbias starts at 0.9 V and decays through the 4 MOhm low-pass, and while it decays the tail node pushes 3 to 4 nA through the pair's gate capacitance into va and vb, so VREF sits about 11 mV low for tens of microseconds. The load step at fs_cold sees the same decay: the start-up leaves nbias 65 to 85 mV high. Three attempts:

1. An NMOS beside the switch stack (XMKU, gate on kick, which falls before kickb rises, so it opens first at release), a PMOS that ties nbias to nbd while g sits a threshold below nbias (XMPL, which never conducts in operation, where g is at least 0.19 V above nbias), and one plain kick unit in the tail-bias copy instead of two. All four crossing rows were met (38.2 or less, 37.9 and 94.5 us, and 0.0489%), but the tail came out of the kick starved at ff, -40 C with high R and C, and VREF peaked 14.8% high there.
2. As 1 with two plain kick units (kept). Start-up 38.2 us, re-enable 39.4 us and latch release 94.5 us at sf_cold, and every row holds at the three corners and the other crossings. The load step at fs_cold stays at 0.0515%, and stands in signoff/pending.
3. As 2, with hysteresis on the sense inverter (a 2.2/16 NMOS path switched on by kickb), to stop the release and second kick at fs_cold that top up nbias. The step error rose to 0.0530% and start-ups took 1 to 3 us longer, so it was taken out.

A quarter-size XCF, tried only to confirm the cause, brought the latch release to 52 us but took the step error to 0.077% and start-up to 45 us. The fix costs about 1 dB of supply rejection at 10 kHz (XMPL's gate-to-well capacitance), and the stronger kick raises the 1 ms ramp's overshoot at ss and 2.0 V to 1.28%, under the 2% row. The mended cases are kept as rows in signoff/crossing_rows.toml, which CI runs.

### Amplifier fixture with a second solution at 125 C

After the crossing mend, one yield run at tt failed: in one amplifier of 240, the fixture's VREF sat at -0.06 V at 125 C, and the model stopped. The fixture stood in for the core with a fixed current sink on VREF. With VREF near ground that sink asks more than the start-up's bounded kick gives, so the fixture had a second DC solution there, which the real core (whose current falls with VREF) does not have; DC sweeps in 1 C steps hopped between the two from point to point above 125 C. Solving each temperature from the nodesets, and sweeping in 24.5 C and in 6.125 C steps, all found it. The fixture's core current now scales with VREF (to within 0.05% of the set current on the operating branch), and the mismatch decks sweep from 27 C outward in steps of 4.2 and 6.1 C. The six yield runs then pass.

### Operating points with the trim DAC's trees

With the DAC wired in at code 64, the tempco bench's VREF(T) sweep at tt gave no tc: its first point at -40 C failed Newton, gmin and source stepping, and the transient fallback left VREF at 0.95 V, the start-up trip. Later points hopped between 1.18 V and 1.28 V, and three points that fell back to source stepping returned VREF near 8.6 V. Single operating points at 27, 60 and 125 C converged. Two causes, both in the simulator's start: the trees' inner nets started at 0 V with no guess, and the default 100 and 50 Newton iterations were too few for the larger circuit from the previous sweep point (the core without the DAC already needed gmin stepping at 23 of 34 points). The DAC's generator now writes guesses for every inner net of the DAC (benches/nodeset_dac.sp, included by benches/nodeset.sp), and [spice] sets itl1 and itl2 to 500. The sweep then converges at every point directly or after dynamic gmin stepping, and tc at tt reads 22.7 ppm/C.

### Switch size against noise and leakage

The first switches were W = 1.5 um (W/L 10). The noise bench gave 412.1 uVrms at ss_cold against 393.7 before the DAC (+4.7%, within the 5% that the trees may add, but with little room), and the junctions moved VREF at ff_hot by +3.3 to +3.5 mV at codes 0, 64 and 127 against a copy without junctions, about three and a half steps. At W = 2 um (W/L 13) the output noise is 408.0 / 430.5 / 472.2 uVrms at ss_cold / tt / ff_hot, +3.7 / +2.3 / +3.0% against 393.7 / 421.0 / 458.3 uVrms before the DAC (W = 3 um gave 405.8 at ss_cold, so the trees' share scales as 1/W and the strings' alone is about 1%). The leakage is balanced by one dummy of 62 switch-sized devices in parallel on va, sized from the injection sensitivities at ff_hot (-1.46 mV/nA on the A side, +3.4 to +3.8 mV/nA on the B side): VREF then moves by -68, +111 and +127 uV at codes 0, 64 and 127, 0.08 to 0.11 of a step.

### Slow supply ramp with lvt switches (not mended)

The first whole run with the DAC (W = 2 um lvt switches) missed the 1 ms ramp's overshoot at ss_cold: VREF peaked at 1.409 V, 13.7% above its final value, 0.9 ms into the ramp (10.6% at code 127, 16.7% at code 0). The taps sit at 0.77 V at -40 C, and an lvt NMOS with its body on vss needs about 0.7 V of gate above that, so the switches barely conducted until VDD reached about 1.45 V. While VDD rose from 1.0 to 1.45 V the pair's gates lagged their taps by up to 0.14 V, the loop regulated gates that no longer followed VREF, and M_out drove VREF up with the supply. The 10 us ramp of the startup bench passes too quickly to show it. Attempts, each run on the ramp bench at ss_cold and codes 0, 64 and 127:

1. lvt NMOS switches, W/L 13, body on vss: 10.6 to 16.7%.
2. lvt NMOS switches with their bodies on the bottom of their own string (e1 or vr1), as an isolated well would give, to take away the body effect: 4.4 to 9.1%.
3. The kit's native NMOS, nfet_03v3_nvt, W/L 4/0.5 (its shortest L): 0.57 to 0.77%, against 0.68% before the DAC. The whole run on it then missed supply rejection at ss_cold (35.4 dB at 10 kHz, 54.9 dB at 1 kHz, 34.7 dB hot), because the on switches' larger gates, at VDD, couple the ripple into the taps; the offset sigma rose to 0.47 mV and the code sweep stepped down by 1.3 mV at ff_hot and 125 C, because a native switch with its gate at 0 V and its source at 0.45 V is not fully off.
4. lvt PMOS switches (W/L 4/0.35) in one n-well on va, on with the gate at 0 V and so on at any VDD: 0.67 to 0.87%. Supply rejection at ss_cold fell to 32.7 dB, because each off switch's gate, at VDD, couples the ripple through its oxide into the well on va.

The lvt NMOS switches of attempt 1 stay, since they keep every locked row. The ramp row stands in signoff/pending at 13.7% (code 64). A fix needs switches that are on at any VDD and whose gates do not carry VDD into the core, for example PMOS gates driven between 0 V and VREF.

### Supply current while disabled

The same run read 0.188 uA of supply current at ff_hot with EN low, against the 0.1 uA row, and the enable bench withheld its settling figures, since it first checks a clean shutdown. The seven bit inverters were minimum-length devices, and at ff and 125 C with 2 V across them they leaked about 27 nA each. They are now 0.42/2 um, since they switch only when the code changes.

### DC sweeps of the code and of temperature on false solutions

The code sweep first read false steps at ss and tt when cold: where Newton failed from the previous code, ngspice solved the point from scratch and twice landed on the start-up trip (VREF near 0.81 V, a step of -0.4 V), and at tt and -40 C several codes landed a few millivolts off with the start-up's node ks, which only leakage holds, near 0.7 V. The bench checked only codes 0, 64 and 127 against the band. It now sweeps outward from the reset code's operating point, reads a code off the band again 490 us after a supply ramp, solves a code beside a lone odd step again from the guesses (up to eight such steps; more are the DAC's and stand), and every benches' guesses hold ks near VDD. The procedure bench met the same false solutions in its temperature curve in 3 to 5 of 30 samples; it solves each temperature as an operating point and retries a point more than 2% from the 27 C reading 0.01 and 0.02 C away. A larger itl2 (5000), rshunt and one operating point per code did not help.

### Trim rows judged at the typical corner only

The first whole run judged the procedure's and the model's trim rows at tt alone, because a row with samples runs at the typical corner unless it lists its corners. They now list tt, ss_cold and ff_hot.
