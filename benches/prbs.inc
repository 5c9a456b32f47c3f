* PRBS7 RUN OF THE CORE
* Included by prbs.sp and prbs_ffe.sp, which set the FFE weight.
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/stimulus.inc
.include $ROOT/benches/ring.inc

.param rate={rate_gbps} code={vl_code}
.param ui={1n/rate_gbps} tdata=20n
.param tstop={tdata + 254*ui + 2n}
.csparam ui={ui}
.csparam tdata={tdata}
.csparam tstop={tstop}
.csparam code={code}

* SUPPLIES
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}
vvref vref 0 {vref}

* DATA, DPOST IS DIN ONE UI LATER
xdata din dpost 0 prbs7 rate={rate_gbps} vhigh={vdd} delay={tdata}

.include $ROOT/benches/pins.inc

* ACTIVE STATE
* The enables rise after the operating point, so the level-shifter latches
* start from the state that DRV_EN low forces. VL starts at its code.
von on_s 0 pwl(0 0 1n 0 1.03n {vdd})
voff off_s 0 0
rbias on_s bias_en 100
rloop on_s loop_en 100
rdrv on_s drv_en 100
rpre off_s pre_en 100

xcore din dpost eqp0 eqp1 eqp2 eqp3 eqn0 eqn1 eqn2 eqn3 vlcode0 vlcode1 vlcode2 vlcode3
+ vref bias_en loop_en pre_en drv_en ring_k vl dvdd vddh 0 medring_core
xring ring_k j 0 ring
.ic v(vl)={0.05*code}

.control
set num_threads=1
save v(j) v(din) v(dvdd) v(vddh) v(vref) i(vdvdd) i(vvddh) i(vvref) v(vl)
* ngspice caps its time step at the print step; a 50 ps print step and a
* 100 ps ceiling leave the step to the truncation error at the edges.
tran 50p $&tstop 0 100p

let p0 = tdata + 127*ui
let p1 = tdata + 254*ui
let supply = -(v(dvdd)*i(vdvdd) + v(vddh)*i(vvddh) + v(vref)*i(vvref))
meas tran power_avg avg supply from=$&p0 to=$&p1
let power_mw = power_avg*1e3
echo "power_mw = $&power_mw"
meas tran vl_mean avg v(vl) from=$&p0 to=$&p1
echo "vl_mean_v = $&vl_mean"
let vl_error_mv = abs(vl_mean - 0.05*code)*1e3
echo "vl_error_mv = $&vl_error_mv"

set wr_singlescale
set wr_vecnames
let vj = v(j)
let din = v(din)
wrdata wave.dat vj din
let t_start = p0 + 1e-9
let t_stop = tstop
let n_ui = 127
set numdgt=12
print t_stop ui t_start n_ui > meta.txt
.endc
.end
