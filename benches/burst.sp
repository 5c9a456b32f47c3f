* medring burst: power-down, wake-up, PRBS7 burst, power-down with data running
.include $ROOT/spice/medring.sp
.include $ROOT/benches/stimulus.inc
.include $ROOT/benches/ring.inc

.param code={vl_code} weight=0
.param ui=0.4n tclk=4n
.param ten=21.3n
* READY rises about 77 ns after EN; data starts 40 ns after that, 0.1 ns
* after a clock edge, so one data edge lands close to DRV_EN falling.
.param tdata={ten + 116.8n}
.param toff={tdata + 5*ui + 127*ui + 1.6n}
.param tstop={toff + 25n}
.csparam ui={ui}
.csparam tstop={tstop}
.csparam vdd_level={vdd}

* SUPPLIES
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}
vvref vref 0 {vref}

* CLOCK, RESET AND ENABLE FROM THE HOST
vclk clk_s 0 pulse(0 {vdd} 2n 30p 30p {tclk/2 - 30p} {tclk})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 5n 0 5.03n {vdd})
rrst rst_s rst_n 100
ven en_s 0 pwl(0 0 {ten} 0 {ten + 30p} {vdd} {toff} {vdd} {toff + 30p} 0)
ren en_s en 100

* DATA
xdata din dpost 0 prbs7 rate=2.5 vhigh={vdd} delay={tdata}

.include $ROOT/benches/pins.inc

xdut clk rst_n en din dpost eqp0 eqp1 eqp2 eqp3 eqn0 eqn1 eqn2 eqn3 vlcode0 vlcode1 vlcode2 vlcode3
+ vref ready ring_k dvdd vddh 0 medring
cready ready 0 5f
xring ring_k j 0 ring

.control
set num_threads=1
save v(en) v(ready) v(xdut.drv_en) v(xdut.vl) v(ring_k) v(j) v(din) v(vddh) v(xdut.xcore.gp) v(xdut.xcore.pc) v(xdut.xcore.nc) v(xdut.xcore.gn) v(xdut.xcore.yp) v(xdut.xcore.xn) v(dvdd)
* ngspice caps its time step at the print step; a 50 ps print step and a
* 100 ps ceiling leave the step to the truncation error at the edges.
tran 50p $&tstop 0 100p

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
.end
