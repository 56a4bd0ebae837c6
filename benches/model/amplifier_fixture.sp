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
* The core's current scales with vref, as the arrays' does, so the fixture has no second DC
* solution with vref near ground: a fixed sink there asks more than the start-up's bounded kick
* gives, and one amplifier instance in 240 settled in that state at 125 C. On the operating
* branch vref is va + drop less the offset, so the current is v(icore) to within 0.05%.
Bcore vref vss I = 1u*v(icore)*max(v(vref), 0)/(v(va) + v(drop))
.ends amplifier_fixture
