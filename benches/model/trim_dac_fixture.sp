* trim_dac_fixture: the trim DAC leaf at one code, its seven bits at the supply as the register
* drives them, and each string's two ends on ports, so a bench can hold the ends at the core's
* voltages (the leakage of the trees' switches alone) or drive a current through a string.
* Code c takes the fine tap f = c mod 8 on the A string and the coarse tap m = c div 8 on the
* B string. The bits are voltage-controlled sources whose gain is the bit: a B source's
* expression in braces loses its braces inside a subcircuit and is not evaluated first.
.subckt trim_dac_fixture a_top a_bot b_top b_bot c_top c_bot sa sb vdd vss code=64
Xdut a_top a_bot b_top b_bot c_top c_bot sa sb t0 t1 t2 t3 t4 t5 t6 vdd vss trim_dac
Et0 t0 vss vdd vss {floor(code/1) - 2*floor(code/2)}
Et1 t1 vss vdd vss {floor(code/2) - 2*floor(code/4)}
Et2 t2 vss vdd vss {floor(code/4) - 2*floor(code/8)}
Et3 t3 vss vdd vss {floor(code/8) - 2*floor(code/16)}
Et4 t4 vss vdd vss {floor(code/16) - 2*floor(code/32)}
Et5 t5 vss vdd vss {floor(code/32) - 2*floor(code/64)}
Et6 t6 vss vdd vss {floor(code/64) - 2*floor(code/128)}
.ends trim_dac_fixture
