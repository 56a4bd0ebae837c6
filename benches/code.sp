* Trim code for the benches: 64, the reset code, unless a row sets code. The bits follow the
* supply, as the register's outputs do.
.param code = 64
.param code_bit0 = {floor(code/1) - 2*floor(code/2)}
.param code_bit1 = {floor(code/2) - 2*floor(code/4)}
.param code_bit2 = {floor(code/4) - 2*floor(code/8)}
.param code_bit3 = {floor(code/8) - 2*floor(code/16)}
.param code_bit4 = {floor(code/16) - 2*floor(code/32)}
.param code_bit5 = {floor(code/32) - 2*floor(code/64)}
.param code_bit6 = {floor(code/64) - 2*floor(code/128)}
Bt0 t0 0 V = {code_bit0}*v(vdd)
Bt1 t1 0 V = {code_bit1}*v(vdd)
Bt2 t2 0 V = {code_bit2}*v(vdd)
Bt3 t3 0 V = {code_bit3}*v(vdd)
Bt4 t4 0 V = {code_bit4}*v(vdd)
Bt5 t5 0 V = {code_bit5}*v(vdd)
Bt6 t6 0 V = {code_bit6}*v(vdd)
