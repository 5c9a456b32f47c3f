* SUPPLIES
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}
vvref vref 0 {vref}
.csparam vdd_level={vdd}

.include $ROOT/benches/pins.inc

* STATIC ENABLES
* Bias and loop are on at the operating point, so VL starts at its code from
* the real regulator. The deck drives DIN, DPOST and DRV_EN.
vbias on_s 0 {vdd}
rbias on_s bias_en 100
rloop on_s loop_en 100
voff off_s 0 0
rpre off_s pre_en 100

xcore din dpost eqp0 eqp1 eqp2 eqp3 eqn0 eqn1 eqn2 eqn3 vlcode0 vlcode1 vlcode2 vlcode3
+ vref bias_en loop_en pre_en drv_en ring_k vl dvdd vddh 0 medring_core
xring ring_k j 0 ring
