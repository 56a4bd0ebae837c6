# rein-centroid datasheet

rein-centroid is a 1.24 V Kuijk bandgap reference with a 2.5 uA PTAT current output, for SKY130. It needs no trim and draws under 5 uA. This first-cut datasheet is built from schematic simulations only; the core is not drawn yet.

## How it works

An 8:1 pair of pnp_05v5 transistors sits at the bottom of two resistor branches. The amplifier forces the tops of the PNPs' branches, va (1x) and vb (8x, with R1 in series), to the same voltage through two equal resistors R2a and R2b of 22 units each. R1 is 2 units, so R1 carries VT ln 8 / R1 and VREF, at the top of the string, is Vbe1 + 11 VT ln 8. With units of res_high_po 0.69 x 240 um, each branch carries about 0.24 uA at 27 C and VREF(T) peaks near 40 C.

The amplifier's input pair is nfet_01v8_lvt in a cross-coupled quad, 500 um2 a side, with NMOS cascodes biased from a tap on R2a and a degenerated lvt PMOS load. Its second stage is M_out, a PMOS from VDD whose only load is the core. Miller compensation (3 pF) runs from VREF into the source of the output-side cascode, so g follows the load and VDD instead of VREF. Ten copies of M_out's unit give IPTAT.

At power-up a sense inverter watches VREF. Below about 0.9 V it ties g to a replica of M_out that a long NMOS stack pulls 0.4 to 1.9 uA from, so M_out starts with a bounded current and VREF rises from below. While EN is low, g is held at VDD and VREF is discharged, so every branch is off.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.6 to 2.0 V |
| vss | ground | substrate and PNP collectors |
| en | input | VDD-level CMOS; high enables |
| vref | output | about 1.24 V; load is a MOS gate and a 6 pF cap_mim_m3_1 |
| iptat | output | PTAT current sourced from VDD into the next stage's NMOS diode |

## Characteristics

Schematic, from the `signoff run` of this commit. tt is 1.8 V and 27 C, ss_cold is ss at 1.6 V and -40 C with high R and C, ff_hot is ff at 2.0 V and 125 C with low R and C.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| VREF at the corner's supply and temperature | 1.2422 | 1.2397 | 1.2342 | V |
| IPTAT | 2.455 | 1.777 | 3.507 | uA |
| Supply current | 4.63 | 3.84 | 5.89 | uA |
| Box temperature coefficient, -40 to 125 C | 26.7 | 23.3 | 32.7 | ppm/C |
| PSRR at 10 kHz | 49.9 | 52.7 | 45.0 | dB |
| Loop phase margin, 6 pF load | 65.4 | 69.5 | 63.9 | deg |
| Output noise, 10 Hz to 100 kHz, from .noise | 464 | 428 | 515 | uVrms |

| Parameter | Value | Condition |
|---|---|---|
| Nominal VREF | 1.24222 V | tt, 27 C, 1.8 V (schematic until extracted) |
| Mean plus three sigma of VREF | 1.40% | ss_cold process at 27 C and 1.8 V, 30 samples |
| Amplifier input offset, one sigma | 0.328 mV | tt, 30 samples |
| Start-up after a 10 us ramp | 34.0 us worst | ss_cold process at 125 C |
| Re-enable after 10 us of disable | 30.0 us worst | ss_cold |
| Supply current disabled | 27 nA worst | ff_hot |

The noise is well over the 200 uVrms goal. The design review expected 280 to 370 uVrms from R1 and the PNPs at this current; the simulated figure is higher still. A one-off run of the noise bench at tt that printed each device's share (schematic, not part of CI) puts the flicker noise of the 1x PNP first (246 uVrms), then each R1 unit (146 uVrms) and each input device (about 100 uVrms), so the poly resistors do make noise in .noise.

## Curves

![VREF over temperature](vref_temp.png)

VREF over temperature at the three process corners, from the tempco bench (schematic).

![Start-up](startup.png)

VREF after a 10 us supply ramp at each corner, -40 and 125 C, from the startup bench (schematic). At -40 C VREF overshoots by about 30 mV before it settles.
