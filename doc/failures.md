# Design failures

Each note gives what failed, why, and what was changed. All of them were met on the schematic.

## Regular PMOS left no headroom

The first amplifier used pfet_01v8 for the load, M_out and the mirrors. At these currents that device needs a Vsg of about 1.1 V (tt), so g sat near 0.65 V at 1.8 V and the cascode stack had no room left at 1.6 V. Every PMOS is now pfet_01v8_lvt (Vsg about 0.65 V for an M_out unit at tt). The price is twice the Vth mismatch, which the load pays for with area and degeneration.

## Input pair in the triode region

With the cascode gate made by a strong-inversion NMOS diode, dp sat only 0.07 V above the tail node at tt and the loop gain collapsed to about 40 dB. The cascode gate now comes from a tap on R2a (see the next note), which puts dp about 0.17 V above the tail at tt.

## Cascode bias that followed g

A PMOS copy of M_out into an NMOS diode made the cascode gate. A step on g moved the gate about four times as much the other way, dp followed, and Cc on dp pulled g further in the same direction. From its operating point the reference broke into oscillation within a microsecond. The cascode gates are now biased from node vtap of the resistor string, 9 units above va, which does not depend on g.

## Tail bias loop

The tail current follows g through the bias mirror. A change of the tail reaches g at once through the dp side and late through the load diode on the dn side, so the loop through the tail is positive, with a gain near C(d2)/C(g) (the load's gate area is large to keep its offset small). With nbias held by an ideal source the circuit was stable, which located the loop. A 3 pF MIM capacitor from g to VDD and a low-pass on the bias leg (RB with 6.8 pF of gate capacitance at its drain) now keep that loop below unity gain.

## First stage latched with VREF at the rail

A degenerated load can carry at most about (VDD - Vsg)/RD, near 5 uA at 1.6 V. When the start-up pulled g low, the bias mirror gave the tail tens of microamps, both load diodes collapsed, and the first stage held g near ground with VREF at the rail. RB now sits in the drain of the bias leg: it drops 0.4 V at the nominal 1.2 uA, which leaves the copy saturated, and caps the leg near 2.5 times nominal when g is low.

## Start-up overshoot and relaxation

The first start-up pulled g to ground while VDD was still ramping. M_out then drove VREF to the rail, the amplifier turned M_out fully off, and with M_out off the whole amplifier lost its bias. VREF fell back through the core to the start-up trip and the cycle repeated. The start-up block was reworked (trip point and kick strength).
