* medring vlmean: mean VL during PRBS7 at one code, core active
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/ring.inc

.param code={vl_code} weight=0
.param ui=0.4n tdata=0.5n tdrv=0.1n tstart={tdrv + 40n}
.param tstop={tstart + 127*ui + 0.2n}
.csparam code={code}
.csparam tstart={tstart}
.csparam tend={tstart + 127*ui}
.csparam tstop={tstop}

* SUPPLIES
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}
vvref vref 0 {vref}

* PRBS7 DATA FROM THE START
* The pattern of the stimulus library's prbs7 source, written out as one
* repeated period with 30 ps edges. That source's analog bit clock put four
* breakpoints into every UI and doubled the time points of this bench.
* DPOST is the same waveform one UI later.
vdin din_s 0 pwl(
+ 0 0 1.6n 0 1.63n {vdd} 2n {vdd} 2.03n 0 4n 0
+ 4.03n {vdd} 4.8n {vdd} 4.83n 0 6.4n 0 6.43n {vdd} 6.8n {vdd}
+ 6.83n 0 7.2n 0 7.23n {vdd} 7.6n {vdd} 7.63n 0 8.8n 0
+ 8.83n {vdd} 10.4n {vdd} 10.43n 0 11.2n 0 11.23n {vdd} 11.6n {vdd}
+ 11.63n 0 12.8n 0 12.83n {vdd} 13.2n {vdd} 13.23n 0 13.6n 0
+ 13.63n {vdd} 14.4n {vdd} 14.43n 0 15.2n 0 15.23n {vdd} 16.4n {vdd}
+ 16.43n 0 16.8n 0 16.83n {vdd} 17.2n {vdd} 17.23n 0 17.6n 0
+ 17.63n {vdd} 18n {vdd} 18.03n 0 18.8n 0 18.83n {vdd} 20.8n {vdd}
+ 20.83n 0 21.2n 0 21.23n {vdd} 21.6n {vdd} 21.63n 0 23.2n 0
+ 23.23n {vdd} 24.4n {vdd} 24.43n 0 25.6n 0 25.63n {vdd} 26n {vdd}
+ 26.03n 0 26.8n 0 26.83n {vdd} 27.2n {vdd} 27.23n 0 28n 0
+ 28.03n {vdd} 28.8n {vdd} 28.83n 0 29.2n 0 29.23n {vdd} 30n {vdd}
+ 30.03n 0 30.4n 0 30.43n {vdd} 30.8n {vdd} 30.83n 0 31.2n 0
+ 31.23n {vdd} 32n {vdd} 32.03n 0 32.4n 0 32.43n {vdd} 34n {vdd}
+ 34.03n 0 34.4n 0 34.43n {vdd} 35.2n {vdd} 35.23n 0 36.4n 0
+ 36.43n {vdd} 37.2n {vdd} 37.23n 0 37.6n 0 37.63n {vdd} 38n {vdd}
+ 38.03n 0 38.8n 0 38.83n {vdd} 39.2n {vdd} 39.23n 0 39.6n 0
+ 39.63n {vdd} 40.8n {vdd} 40.83n 0 41.2n 0 41.23n {vdd} 42.4n {vdd}
+ 42.43n 0 43.2n 0 43.23n {vdd} 44n {vdd} 44.03n 0 44.8n 0
+ 44.83n {vdd} 45.2n {vdd} 45.23n 0 45.6n 0 45.63n {vdd} 46n {vdd}
+ 46.03n 0 46.4n 0 46.43n {vdd} 46.8n {vdd} 46.83n 0 47.2n 0
+ 47.23n {vdd} 50n {vdd} 50.03n 0 50.8n 0
+ ) r=0 td={tdata}
vdpost dpost_s 0 pwl(
+ 0 0 1.6n 0 1.63n {vdd} 2n {vdd} 2.03n 0 4n 0
+ 4.03n {vdd} 4.8n {vdd} 4.83n 0 6.4n 0 6.43n {vdd} 6.8n {vdd}
+ 6.83n 0 7.2n 0 7.23n {vdd} 7.6n {vdd} 7.63n 0 8.8n 0
+ 8.83n {vdd} 10.4n {vdd} 10.43n 0 11.2n 0 11.23n {vdd} 11.6n {vdd}
+ 11.63n 0 12.8n 0 12.83n {vdd} 13.2n {vdd} 13.23n 0 13.6n 0
+ 13.63n {vdd} 14.4n {vdd} 14.43n 0 15.2n 0 15.23n {vdd} 16.4n {vdd}
+ 16.43n 0 16.8n 0 16.83n {vdd} 17.2n {vdd} 17.23n 0 17.6n 0
+ 17.63n {vdd} 18n {vdd} 18.03n 0 18.8n 0 18.83n {vdd} 20.8n {vdd}
+ 20.83n 0 21.2n 0 21.23n {vdd} 21.6n {vdd} 21.63n 0 23.2n 0
+ 23.23n {vdd} 24.4n {vdd} 24.43n 0 25.6n 0 25.63n {vdd} 26n {vdd}
+ 26.03n 0 26.8n 0 26.83n {vdd} 27.2n {vdd} 27.23n 0 28n 0
+ 28.03n {vdd} 28.8n {vdd} 28.83n 0 29.2n 0 29.23n {vdd} 30n {vdd}
+ 30.03n 0 30.4n 0 30.43n {vdd} 30.8n {vdd} 30.83n 0 31.2n 0
+ 31.23n {vdd} 32n {vdd} 32.03n 0 32.4n 0 32.43n {vdd} 34n {vdd}
+ 34.03n 0 34.4n 0 34.43n {vdd} 35.2n {vdd} 35.23n 0 36.4n 0
+ 36.43n {vdd} 37.2n {vdd} 37.23n 0 37.6n 0 37.63n {vdd} 38n {vdd}
+ 38.03n 0 38.8n 0 38.83n {vdd} 39.2n {vdd} 39.23n 0 39.6n 0
+ 39.63n {vdd} 40.8n {vdd} 40.83n 0 41.2n 0 41.23n {vdd} 42.4n {vdd}
+ 42.43n 0 43.2n 0 43.23n {vdd} 44n {vdd} 44.03n 0 44.8n 0
+ 44.83n {vdd} 45.2n {vdd} 45.23n 0 45.6n 0 45.63n {vdd} 46n {vdd}
+ 46.03n 0 46.4n 0 46.43n {vdd} 46.8n {vdd} 46.83n 0 47.2n 0
+ 47.23n {vdd} 50n {vdd} 50.03n 0 50.8n 0
+ ) r=0 td={tdata + ui}
rdin din_s din 100
rdpost dpost_s dpost 100

.include $ROOT/benches/pins.inc

* ENABLES
* Bias and loop are on in the operating point, so VL starts regulated at its
* code. DRV_EN rises after it, because the level shifters hold only while it
* is low. The dummy load then drops out at the first data edge, and the loop
* needs the 40 ns lead-in to settle from that step.
von on_s 0 {vdd}
vdrv drv_s 0 pwl(0 0 {tdrv} 0 {tdrv + 30p} {vdd})
voff off_s 0 0
rbias on_s bias_en 100
rloop on_s loop_en 100
rdrv drv_s drv_en 100
rpre off_s pre_en 100

xcore din dpost eqp0 eqp1 eqp2 eqp3 eqn0 eqn1 eqn2 eqn3 vlcode0 vlcode1 vlcode2 vlcode3
+ vref bias_en loop_en pre_en drv_en ring_k vl dvdd vddh 0 medring_core
xring ring_k j 0 ring

* SOLVER AND TOLERANCE
* Only the mean of VL is read here, so the relative tolerance is relaxed to
* 0.3% (0.6 mV at 0.2 V). KLU stays in this deck, because it breaks .noise.
.options klu reltol=3e-3 chgtol=1e-13

.control
set num_threads=1
save v(vl) v(xcore.xreg.xloop.shunt_src)
* ngspice caps its time step at the print step unless a ceiling is given.
* The data edges are breakpoints, so a 200 ps ceiling only lengthens the
* steps between them.
tran 50p $&tstop 0 200p

meas tran vl_avg avg v(vl) from=$&tstart to=$&tend
let vl_error_mv = abs(vl_avg - 0.05*code)*1e3
echo "vl_error_mv = $&vl_error_mv"

* The shunt current is the drop across its 0.25 ohm source strap.
meas tran strap_avg avg v(xcore.xreg.xloop.shunt_src) from=$&tstart to=$&tend
let shunt_ma = strap_avg/0.25*1e3
echo "shunt_ma = $&shunt_ma"
.endc
.end
