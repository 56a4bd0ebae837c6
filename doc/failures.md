# Design failures

Each note gives what failed, why, and what was changed. All of them were met on the schematic. The figures come from the project's benches and from one-off decks run while designing (a pulse into vref, g forced to ground, a probe on the tail bias), which are not kept in the project.

## Regular PMOS left no headroom

The first amplifier used pfet_01v8 for the load, M_out and the mirrors. At these currents that device needs a Vsg of about 1.1 V (tt), so g sat near 0.65 V at 1.8 V and the cascode stack had no room left at 1.6 V. Every PMOS is now pfet_01v8_lvt (Vsg about 0.65 V for an M_out unit at tt). The price is twice the Vth mismatch, which the load pays for with area and degeneration.

## Input pair in the triode region

With the cascode gate made by a strong-inversion NMOS diode, dp sat only 0.07 V above the tail node at tt and the loop gain collapsed to about 40 dB. The cascode gate now comes from a tap on R2a (see the next note), which puts dp about 0.17 V above the tail at tt.

## Cascode bias that followed g

A PMOS copy of M_out into an NMOS diode made the cascode gate. A step on g moved the gate about four times as much the other way, dp followed, and Cc on dp pulled g further in the same direction. From its operating point the reference broke into oscillation within a microsecond. The cascode gates are now biased from node vtap of the resistor string, 9 units above va, which does not depend on g.

## Tail bias loop

The tail current followed g through a bias mirror. A change of the tail reaches g at once through the dp side and late through the load diode on the dn side, so the loop through the tail is positive, with a gain near C(d2)/C(g); the load's gate area is large to keep its offset small. With nbias held by an ideal source the circuit was stable, which located the loop. A first fix (3 pF from g to VDD and a low-pass on the bias leg) held the operating point, but the capacitor on g pulled the output pole down to about 94 kHz: a 20 nA pulse into vref grew into a 60 kHz oscillation and the loop bench read -33 degrees. Filtering the tail bias far enough would take nanofarads. The tail is now a res_high_po resistor (0.35/150), so its current follows the input common mode (0.9 to 1.6 uA over the corners) and no loop runs through it. g carries no added capacitance, and the loop has 64 to 69 degrees of margin at the three corners.

## Mirrored tail tried again with a slow loop

To keep the tail on the PTAT mirror as the specification describes, the mirrored tail was tried once more with the tail loop swamped instead of removed: 6 pF from g to VDD, Cc raised to 10 pF, and the bias-leg low-pass at node x. That version was stable (phase margin 73 to 76 degrees, a 20 nA pulse into vref rang down), but the loop's crossover fell to 16 kHz and PSRR at 10 kHz dropped to 40.1 dB at tt and 36.3 dB at ss_cold, under the 40 dB row. The resistor tail stays, with PSRR of 45 to 53 dB.

## First stage latched with VREF at the rail

A degenerated load can carry at most about (VDD - Vsg)/RD, near 5 uA at 1.6 V. When the start-up pulled g low, the mirrored tail took tens of microamps, both load diodes collapsed, and the first stage held g near ground with VREF at the rail. The resistor tail cannot grow with g, so this state is gone. A first resistor tail of 2.9 uA (0.35/60) was too much for the load at ss_cold (d2 at 0.33 V, the dn cascode in triode, PSRR 6 dB); 0.35/150 leaves the load its 0.95 V of Vsg at -40 C.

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
