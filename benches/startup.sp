* medring startup: bias start-up of vlreg and precharge from power-down
.include $ROOT/spice/vlreg.sp

.param code=15
.param ten=5n tstop=60n
.csparam vdd_half={vdd/2}
.csparam tstop={tstop}

* SUPPLIES
vdvdd dvdd 0 {vdd}
vvref vref 0 {vref}

* STATIC PINS THROUGH 100 OHM
vcode0 code0_s 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3_s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode0 code0_s vlcode0 100
rcode1 code1_s vlcode1 100
rcode2 code2_s vlcode2 100
rcode3 code3_s vlcode3 100
voff off_s 0 0
rpre off_s pre_en 100
rdrv off_s drv_en 100
rdin off_s din 100

* ENABLE EDGE
ven en_s 0 pwl(0 0 {ten} 0 {ten + 30p} {vdd})
rbias en_s bias_en 100
rloop en_s loop_en 100

xreg vlcode0 vlcode1 vlcode2 vlcode3 vref bias_en loop_en vl vbn vrefm dvdd 0 vlreg
xpre pre_en loop_en drv_en din vbn vrefm vl dvdd 0 precharge

* VL starts discharged, as after a long power-down.
.ic v(vl)=0

.control
set num_threads=1
save v(bias_en) v(xreg.xloop.xbias.nsrc) v(vl)
tran 10p $&tstop

* The bias current is the drop across its source resistor.
let ibias = v(xreg.xloop.xbias.nsrc)
meas tran ifinal avg ibias from=50n to=60n
let i90 = 0.9*ifinal
meas tran t_en when v(bias_en)=$&vdd_half rise=1
meas tran t_up when ibias=$&i90 cross=last
let start_ns = (t_up - t_en)*1e9
echo "start_ns = $&start_ns"
.endc
.end
