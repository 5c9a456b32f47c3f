* medring loop: VL shunt loop gain at one code over the load range
.include $ROOT/spice/vlreg.sp

.param code={vl_code}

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
von on_s 0 {vdd}
voff off_s 0 0
rbias on_s bias_en 100
rloop on_s loop_en 100
rdrv on_s drv_en 100
rpre off_s pre_en 100
rdin off_s din 100

* REGULATOR AND PRECHARGE, LOOP OPENED AT THE OP-AMP INPUT
* The op-amp input is a gate and VL is held by 40 pF, so voltage injection
* at this point gives the loop gain directly.
xreg vlcode0 vlcode1 vlcode2 vlcode3 vref bias_en loop_en vl sense vbn vrefm dvdd 0 vlreg_loop
vprobe sense vl dc 0 ac 1
xpre pre_en loop_en drv_en din vbn vrefm vl dvdd 0 precharge

* DATA LOAD
* Mean current that falling pad edges return into VL.
idata 0 vl dc 0

* The dummy load has seen its first data edge, so only keep and data load VL.
.nodeset v(xpre.qa)={vdd} v(xpre.qab)=0 v(xpre.qb)={vdd} v(xpre.qbb)=0

.control
set num_threads=1
let pm_worst = 360
let fc_low = 1e12
foreach iload 0 0.5m 1m 2m
  alter idata dc=$iload
  op
  let vl_op = v(vl)
  let ishunt_ma = v(xreg.shunt_src)/0.25*1e3
  echo "load $iload: VL $&vl_op V, shunt $&ishunt_ma mA"
  ac dec 40 10k 3g
  * A loop that never crosses 0 dB keeps these values and reads as failing.
  let fc = 0
  let ph = -180
  let loopgain = -v(vl)/v(sense)
  let mag = db(loopgain)
  let phase = 180*cph(loopgain)/pi
  meas ac fc when mag=0 fall=1
  meas ac ph find phase at=fc
  let pm = 180 + ph
  while pm > 180
    let pm = pm - 360
  end
  echo "load $iload: crossover $&fc Hz, margin $&pm deg"
  if pm < pm_worst
    let pm_worst = pm
  end
  if fc < fc_low
    let fc_low = fc
  end
  destroy all
end
let crossover_mhz = fc_low/1e6
echo "phase_margin_deg = $&pm_worst"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
