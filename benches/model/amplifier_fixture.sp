* amplifier_fixture: the amplifier, input quad, PTAT mirror, start-up and next-stage load, wired
* as in rein_centroid_open, around a core made of controlled sources. va follows the model's
* Vbe1, vb sits v(drop) below vref, and vref sinks v(icore) microamperes, the two branches' current.
* The loop then settles where the core would put it, and va - vb is the amplifier's offset.
.subckt amplifier_fixture va vb vref drop icore iptat en vdd vss
Xquad va vb dp dn tail vss input_quad
Xamp dp dn tail g vref vref vtap nbias kick en vdd vss amplifier
Xmirror g kick kickb nbias iptat vdd vss ptat_mirror
Xstart vref g kick kickb en vdd vss startup
Xload vref iptat vss next_stage

* core in place of the arrays: vtap is 9 of R2a's 22 units above va
Bvb vb vss V = v(vref) - v(drop)
Btap vtap vss V = v(va) + 9/22*(v(vref) - v(va))
Gcore vref vss icore vss 1u
.ends amplifier_fixture
