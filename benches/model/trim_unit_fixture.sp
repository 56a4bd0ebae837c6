* trim_unit_fixture: one fine unit of the trim string, from a to vss
.subckt trim_unit_fixture a vss
* 2.85 um wide, because a 0.69 um unit's heads alone are 409 Ohm; 0.99 um long for about
* 256 Ohm, 115 Ohm of heads and 141 Ohm of body at 30 C
Xunit a vss vss sky130_fd_pr__res_high_po w=2.85 l=0.99
.ends trim_unit_fixture
