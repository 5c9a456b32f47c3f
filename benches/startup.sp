* medring startup: bias start-up of vlreg, precharge and the FFE tap's mirrors from power-down
.include $ROOT/spice/vlreg.sp

.param code=15
.param ten=5n tloop={ten + 20n} tstop=80n
.csparam vdd_half={vdd/2}
.csparam tstop={tstop}
.csparam tloop={tloop}

* DESIGN VALUE
* The bias sets 20 uA at tt. Over the corners it spans 14.6 uA (ss_cold) to
* 29.1 uA (ff_hot), because it follows 1/(mu R^2), so a final current outside
* 12 to 32 uA counts as a broken bias.
.csparam ibias_min=12u
.csparam ibias_max=32u

* Keep, dummy and op-amp draw 1.37 mA (ss_cold) to 2.85 mA (ff_hot) from DVDD.
.csparam isupply_min=1m
.csparam isupply_max=3.5m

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

* ENABLE EDGES
* LOOP_EN follows BIAS_EN by the five cycles of BIAS, as from the sequencer.
vbias bias_s 0 pwl(0 0 {ten} 0 {ten + 30p} {vdd})
vloop loop_s 0 pwl(0 0 {tloop} 0 {tloop + 30p} {vdd})
rbias bias_s bias_en 100
rloop loop_s loop_en 100

xreg vlcode0 vlcode1 vlcode2 vlcode3 vref bias_en loop_en vl vbn vrefm dvdd 0 vlreg
xpre pre_en loop_en drv_en din vbn vrefm vl dvdd 0 precharge

* FFE TAP ON VBN
* In medring_core VBN also feeds the tap's mirrors. With DRV_EN low the tap
* drives are off (TP and TNB at DVDD, TN at 0) and the stack holds YP at VDDH
* and XN at DVDD. The weights sit at 0: with every weight leg's sink off, its
* gate loads VBN more than at EQP = EQN = 15 (start-up 7.74 against 7.55 ns in
* this deck at ss_cold, ffetap extracted).
vvddh vddh 0 {vddh}
req off_s eq 100
xtap dvdd 0 dvdd eq eq eq eq eq eq eq eq vbn vddh dvdd vddh dvdd vl 0 ffetap

* RESISTOR REFERENCE
* A copy of the bias resistor gives its value at this corner, so that the
* drop across the bias resistor reads as a current.
vrref rref 0 1
xrref rref 0 0 sky130_fd_pr__res_high_po W=1 L=17.5

* VL starts discharged, as after a long power-down.
.ic v(vl)=0

.control
set num_threads=1
save v(bias_en) v(loop_en) v(xreg.xloop.xbias.nsrc) v(vl) i(vdvdd) i(vrref)
tran 10p $&tstop

* BIAS CURRENT
meas tran iref avg i(vrref) from=1n to=2n
let rbias = 1/abs(iref)
let ibias = v(xreg.xloop.xbias.nsrc)/rbias
let t_end = tstop
let t_avg = tstop - 10n
meas tran ifinal avg ibias from=$&t_avg to=$&t_end
let i90 = 0.9*ifinal
meas tran t_en when v(bias_en)=$&vdd_half rise=1
meas tran t_up when ibias=$&i90 cross=last
let start_ns = (t_up - t_en)*1e9
let ibias_ua = ifinal*1e6
echo "ibias_ua = $&ibias_ua"
if ifinal < ibias_min or ifinal > ibias_max
  echo "bias current $&ibias_ua uA is outside its design range"
  let start_ns = (t_end - t_en)*1e9
end
echo "start_ns = $&start_ns"

* KEEP AND DUMMY CURRENT
* The supply current is read from LOOP_EN, when keep and dummy start.
let isupply = -i(vdvdd)
meas tran isupply_final avg isupply from=$&t_avg to=$&t_end
let is90 = 0.9*isupply_final
meas tran t_loop when v(loop_en)=$&vdd_half rise=1
meas tran t_supply when isupply=$&is90 cross=last
let supply_ns = (t_supply - t_loop)*1e9
let supply_ma = isupply_final*1e3
echo "supply_ma = $&supply_ma"
if isupply_final < isupply_min or isupply_final > isupply_max
  echo "supply current $&supply_ma mA is outside its design range"
  let supply_ns = (t_end - t_loop)*1e9
end
echo "supply_ns = $&supply_ns"
.endc
.end
