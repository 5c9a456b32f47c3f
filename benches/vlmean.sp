* medring vlmean: mean VL during PRBS7 at one code, core active
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/stimulus.inc
.include $ROOT/benches/ring.inc

.param code={vl_code}
.param ui=0.4n tdata=0.5n tstart=50n
.param tstop={tstart + 127*ui + 0.2n}
.csparam code={code}
.csparam tstart={tstart}
.csparam tend={tstart + 127*ui}
.csparam tstop={tstop}

* SUPPLIES
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}
vvref vref 0 {vref}

* DATA FROM THE START
xdata din dpost 0 prbs7 rate=2.5 vhigh={vdd} delay={tdata}

* STATIC PINS THROUGH 100 OHM
vcode0 code0_s 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3_s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode0 code0_s vlcode0 100
rcode1 code1_s vlcode1 100
rcode2 code2_s vlcode2 100
rcode3 code3_s vlcode3 100
veq eq_s 0 0
req0 eq_s eqp0 100
req1 eq_s eqp1 100
req2 eq_s eqp2 100
req3 eq_s eqp3 100
req4 eq_s eqn0 100
req5 eq_s eqn1 100
req6 eq_s eqn2 100
req7 eq_s eqn3 100

* ENABLES, ACTIVE FROM T = 0
ven on_s 0 pwl(0 0 0.1n 0 0.13n {vdd})
voff off_s 0 0
rbias on_s bias_en 100
rloop on_s loop_en 100
rdrv on_s drv_en 100
rpre off_s pre_en 100

xcore din dpost eqp0 eqp1 eqp2 eqp3 eqn0 eqn1 eqn2 eqn3 vlcode0 vlcode1 vlcode2 vlcode3
+ vref bias_en loop_en pre_en drv_en ring_k vl dvdd vddh 0 medring_core
xring ring_k j 0 ring

* INITIAL CONDITION
* VL starts at its code, as the precharge leaves it, while the bias, the
* op-amp and the loop start from power-down at t = 0 with data already running.
.ic v(vl)={0.05*code}

* SOLVER TOLERANCE
* Only the mean of VL is read here, so the relative tolerance is relaxed to
* 0.3% (0.6 mV at 0.2 V), which halves the run time of this 144-run row.
.options reltol=3e-3 chgtol=1e-13

.control
set num_threads=1
save v(vl) v(xcore.xreg.xloop.shunt_src)
* ngspice caps its time step at the print step, so that is kept at 50 ps
* and the truncation error sets the step at the edges.
tran 50p $&tstop

meas tran vl_avg avg v(vl) from=$&tstart to=$&tend
let vl_error_mv = abs(vl_avg - 0.05*code)*1e3
echo "vl_error_mv = $&vl_error_mv"

* The shunt current is the drop across its 0.25 ohm source strap.
meas tran strap_avg avg v(xcore.xreg.xloop.shunt_src) from=$&tstart to=$&tend
let shunt_ma = strap_avg/0.25*1e3
echo "shunt_ma = $&shunt_ma"
.endc
.end
