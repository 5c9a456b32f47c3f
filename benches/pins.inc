* STATIC PINS THROUGH 100 OHM
* VLCODE from the deck's code, EQP and EQN both from its weight, as the host
* would drive them from its registers.
vcode0 code0_s 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3_s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode0 code0_s vlcode0 100
rcode1 code1_s vlcode1 100
rcode2 code2_s vlcode2 100
rcode3 code3_s vlcode3 100
veq0 eq0_s 0 {vdd*(weight - 2*floor(weight/2))}
veq1 eq1_s 0 {vdd*(floor(weight/2) - 2*floor(weight/4))}
veq2 eq2_s 0 {vdd*(floor(weight/4) - 2*floor(weight/8))}
veq3 eq3_s 0 {vdd*(floor(weight/8) - 2*floor(weight/16))}
req0 eq0_s eqp0 100
req1 eq1_s eqp1 100
req2 eq2_s eqp2 100
req3 eq3_s eqp3 100
req4 eq0_s eqn0 100
req5 eq1_s eqn1 100
req6 eq2_s eqn2 100
req7 eq3_s eqn3 100
