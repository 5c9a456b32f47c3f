pd: power-down current of the medring top with CLK and data running
.include $ROOT/spice/medring.sp
.include $ROOT/benches/ring.inc

* SUPPLIES
vdvdd DVDD 0 {vdd}
vvddh VDDH 0 {vddh}
vvref VREF 0 {vref}

* HOST SIDE
* The host keeps its word clock and an idle 1010 pattern running through
* power-down. DPOST is DIN one UI later.
vclk clk_source 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rclk clk_source CLK 100
vdin din_source 0 pulse(0 {vdd} 1n 30p 30p 370p 800p)
rdin din_source DIN 100
vdpost dpost_source 0 pulse(0 {vdd} 1.4n 30p 30p 370p 800p)
rdpost dpost_source DPOST 100
vreset reset_source 0 pwl(0 0 5n 0 5.03n {vdd})
rreset reset_source RST_N 100
venable enable_source 0 0
renable enable_source EN 100
cready READY 0 10f

* RING
xring RING_K junction 0 ring

xdut CLK RST_N EN DIN DPOST 0 0 0 0 0 0 0 0 0 0 0 0 VREF READY RING_K DVDD VDDH 0 medring

* MEASUREMENT
* The window holds 12 clock and 60 data periods after reset and settling.
* d_cosim draws no current, so the sequencer's own 13 flops are missing here
* (about 0.4 uA at ff_hot by the kit's Liberty). The clock gate and the
* output buffers are the kit's transistor cells and are included.
.control
set num_threads=1
save i(vdvdd) i(vvddh) i(vvref)
tran 5p 100n
meas tran dvdd_mean avg i(vdvdd) from=52n to=100n
meas tran vddh_mean avg i(vvddh) from=52n to=100n
meas tran vref_mean avg i(vvref) from=52n to=100n
* Magnitude of each supply's mean, since charge that edges borrow from a rail and return is not drawn
let pd_dvdd_ua = 1e6 * abs(dvdd_mean)
let pd_vddh_ua = 1e6 * abs(vddh_mean)
let pd_vref_ua = 1e6 * abs(vref_mean)
let pd_current_ua = pd_dvdd_ua + pd_vddh_ua + pd_vref_ua
echo "pd_current_ua = $&pd_current_ua"
echo "pd_dvdd_ua = $&pd_dvdd_ua"
echo "pd_vddh_ua = $&pd_vddh_ua"
echo "pd_vref_ua = $&pd_vref_ua"
.endc
.end
