* pnp_fixture: the PNP array with equal emitter currents, v(ibias) microamperes each
.subckt pnp_fixture e1 e8 ibias vdd vss
Xdut e1 e8 vss pnp_array

* each current with the 1 GOhm output resistance of a cascoded mirror
G1 vdd e1 ibias vss 1u
G8 vdd e8 ibias vss 1u
R1 vdd e1 1G
R8 vdd e8 1G
.ends pnp_fixture
