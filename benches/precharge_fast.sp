* medring precharge: fast and keep current into VL

.include $ROOT/build/xschem/bias.spice
.param vl=0.2
.csparam vd={vdd}

* SUPPLIES
vdvdd dvdd 0 {vdd}
vvss vss 0 0
vbias_en bias_en 0 {vdd}
xbias bias_en vbn dvdd vss bias

* VL AND ITS REFERENCE
* VREFM stands one code below a target well above VL, so the comparator
* leaves the fast source on.
vvl vl 0 {vl}
vvrefm vrefm 0 {vl + 0.3}

* ENABLES THROUGH 100 OHM
vpre pre_s 0 {vdd}
vloop loop_s 0 {vdd}
vdrv drv_s 0 0
vdin din_s 0 0
rpre pre_s pre_en 100
rloop loop_s loop_en 100
rdrv drv_s drv_en 100
rdin din_s din 100

xdut pre_en loop_en drv_en din vbn vrefm vl dvdd vss precharge

.control
set num_threads=1

* FAST ON
op
let current = i(vvl)
set i_all = $&current

* FAST OFF
alter vpre dc = 0
op
let i_keep = i(vvl)
let i_fast = $i_all - i_keep
let fast_ma = 1000 * i_fast
let keep_ma = 1000 * i_keep
echo "keep_dummy_ma = $&keep_ma"
echo "fast_ma = $&fast_ma"
.endc
.end
