* MACRO, RING AND RUN
.include $ROOT/benches/pins.inc

xdut clk rst_n en din dpost eqp0 eqp1 eqp2 eqp3 eqn0 eqn1 eqn2 eqn3 vlcode0 vlcode1 vlcode2 vlcode3
+ vref ready ring_k dvdd vddh 0 medring
cready ready 0 5f
xring ring_k j 0 ring

.control
set num_threads=1
save v(en) v(ready) v(xdut.drv_en) v(xdut.vl) v(ring_k) v(j) v(din) v(vddh) v(xdut.xcore.gp) v(xdut.xcore.pc) v(xdut.xcore.nc) v(xdut.xcore.gn) v(xdut.xcore.yp) v(xdut.xcore.xn) v(dvdd)
* ngspice caps its time step at the print step; a 50 ps print step and a
* 100 ps ceiling (the deck's tmax) leave the step to the truncation error at
* the edges.
tran 50p $&tstop 0 $&tmax

set wr_singlescale
set wr_vecnames
let en = v(en)
let ready = v(ready)
let drv_en = v(xdut.drv_en)
let vl = v(xdut.vl)
let pad = v(ring_k)
let vj = v(j)
let din = v(din)
let vddh = v(vddh)
let gp = v(xdut.xcore.gp)
let pc = v(xdut.xcore.pc)
let nc = v(xdut.xcore.nc)
let gn = v(xdut.xcore.gn)
let yp = v(xdut.xcore.yp)
let xn = v(xdut.xcore.xn)
let dvdd = v(dvdd)
wrdata wave.dat en ready drv_en vl pad vj din vddh dvdd gp pc nc gn yp xn

let t_stop = tstop
let n_bits = 127
let stress_from = 1e-9
let vdd = vdd_level
set numdgt=12
print t_stop ui n_bits stress_from vdd > meta.txt
.endc
