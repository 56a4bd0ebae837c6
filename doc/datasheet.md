# rein-centroid datasheet

rein-centroid is a 1.24 V Kuijk bandgap reference with a 2.5 uA PTAT current output, for SKY130. It needs no trim and draws about 5 uA. The PNP array, the resistor array and the amplifier's input quad are drawn, and every figure here comes from simulations with those three blocks extracted from their layouts and the amplifier, PTAT mirror and start-up circuit as schematics with estimated wire loads. The behavioural model is not built yet.

## How it works

An 8:1 pair of pnp_05v5 transistors sits at the bottom of two resistor branches. The amplifier forces the tops of the PNPs' branches, va (1x) and vb (8x, with R1 in series), to the same voltage through two equal resistors R2a and R2b of 22 units each. R1 is 2 units, so R1 carries VT ln 8 / R1 and VREF, at the top of the string, is Vbe1 + 11 VT ln 8. With units of res_high_po 0.69 x 240 um, each branch carries about 0.24 uA at 27 C and VREF(T) peaks near 40 C.

The amplifier's input pair is nfet_01v8_lvt in a cross-coupled quad, 500 um2 a side, with NMOS cascodes biased from a tap on R2a and an lvt PMOS mirror load. Its second stage is M_out, a PMOS from VDD whose only load is the core. Miller compensation (4 pF) runs from VREF into the source of the output-side cascode, so g follows the load and VDD instead of VREF. Ten copies of M_out's unit give IPTAT, and two more feed an NMOS diode whose voltage reaches the first stage's tail through a 16 kHz low-pass. The tail is therefore PTAT, about 1.5 uA at 27 C, which keeps the loop's crossover nearly constant over temperature.

At power-up a sense inverter watches VREF. Below about 0.9 V it ties g to a replica of M_out that a long NMOS stack pulls current from, so M_out starts with a bounded current and VREF rises from below. During that kick the first stage's tail is open and its bias low-pass is shorted, so the amplifier takes over as the kick lets go. While EN is low, g and the load's diode node are held at VDD and VREF is discharged, so every branch is off.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.6 to 2.0 V |
| vss | ground | substrate and PNP collectors |
| en | input | VDD-level CMOS; high enables |
| vref | output | about 1.24 V; load is a MOS gate and a 6 pF cap_mim_m3_1 |
| iptat | output | PTAT current sourced from VDD into the next stage's NMOS diode |

## Characteristics

From the `signoff run signoff/rein_centroid.toml` of this commit, with the core extracted. tt is 1.8 V and 27 C, ss_cold is ss at 1.6 V and -40 C with high R and C, ff_hot is ff at 2.0 V and 125 C with low R and C.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| VREF at the corner's supply and temperature | 1.2418 | 1.2388 | 1.2355 | V |
| VREF at 27 C, from the temperature sweep | 1.2418 | 1.2434 | 1.2402 | V |
| IPTAT | 2.453 | 1.774 | 3.512 | uA |
| Supply current | 5.15 | 3.63 | 7.56 | uA |
| Box temperature coefficient, -40 to 125 C | 23.6 | 23.4 | 24.2 | ppm/C |
| PSRR at 10 kHz | 49.3 | 47.0 | 50.2 | dB |
| Loop phase margin, 6 pF load | 66.7 | 72.3 | 60.6 | deg |
| Output noise, 10 Hz to 100 kHz, estimated from .noise | 454 | 413 | 507 | uVrms |
| Mean of VREF from nominal, 27 C, 1.8 V, 30 samples | 0.05 | 0.19 | -0.07 | % |
| Three sigma of VREF, 27 C, 1.8 V, 30 samples | 1.24 | 1.27 | 1.21 | % |

| Parameter | Value | Condition |
|---|---|---|
| Nominal VREF | 1.241773 V | tt, 27 C, 1.8 V, extracted core |
| Amplifier input offset, one sigma | 0.389 mV | tt, 30 samples |
| PSRR at 10 kHz when hot | 47.8 dB | ss, 1.6 V, 125 C |
| Start-up after a 10 us ramp | 35.0 us worst | ss_cold process at 125 C |
| Re-enable after 10 us of disable | 31.1 us worst | ss_cold |
| Supply current disabled | 40 nA worst | ff_hot |

The noise is well over the 200 uVrms goal, because the 1x PNP's flicker noise and R1 dominate at this current density.

### Start-up overshoot

After the kick lets go, VREF can overshoot its final value before it settles. The startup bench gives, at each corner (start-up from a 10 us ramp, extracted core):

| Corner | -40 C | 125 C |
|---|---|---|
| tt | 0% | 0.42% |
| ss_cold | 0% | 0% |
| ff_hot | 1.6% | 7.1% (88 mV) |

The LDO and the brown-out comparator see this overshoot for a few microseconds after start-up at the fast corner when hot.

## Curves

![VREF over temperature](vref_temp.png)

VREF over temperature at the three process corners, from the tempco bench with the core extracted.

![Start-up](startup.png)

VREF after a 10 us supply ramp at each corner, -40 and 125 C, from the startup bench with the core extracted.

## The drawn core

Each block is drawn by a Magic Tcl script from the kit's own devices and passes DRC in Magic and KLayout and LVS in netgen.

![PNP array](pnp_array.png)

pnp_array, 32.5 x 32.5 um: a 5x5 grid of pnp_05v5_W3p40L3p40, the 1x unit at the centre, the 8x units around it and a ring of 16 dummies.

![Resistor array](res_array.png)

res_array, 57.2 x 252.2 um: 48 res_high_po units of 0.69 x 240 um in one row, dummy, ABBA halves mirror-symmetric about the two R1 units, dummy.

![Input quad](input_quad.png)

input_quad, 46.1 x 53.6 um: the nfet_01v8_lvt pair in two rows, D A B D over D B A D, with dp and dn routed alike.
