* pnp_fixture: the PNP array with equal emitter currents, v(ibias) microamperes each
.subckt pnp_fixture e1 e8 ibias vdd vss
Xdut e1 e8 vss pnp_array

* ideal sources, so each emitter carries exactly the current that the model's parameters name
G1 vdd e1 ibias vss 1u
G8 vdd e8 ibias vss 1u
.ends pnp_fixture
