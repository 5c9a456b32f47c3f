* medring ffetap: full-scale current of each tap DAC against its least weight

.include $ROOT/build/xschem/bias.spice
.param vl=0.2
.csparam vd={vdd}

* SUPPLIES
vvddh vddh 0 {vddh}
vdvdd dvdd 0 {vdd}
vvss vss 0 0
vbias_en bias_en 0 {vdd}
xbias bias_en vbn dvdd vss bias

* MID-NODES AND VL
* Held where each tap acts: YP pulled toward DVDD from near VDDH, XN pushed
* up from near VL.
vyp yp 0 {vddh - 0.4}
vxn xn 0 {vl + 0.4}
vvl vl 0 {vl}

* TAP ENABLES THROUGH 100 OHM
vtp tp_s 0 {vddh}
vtn tn_s 0 {vdd}
vtnb tnb_s 0 0
rtp tp_s tp 100
rtn tn_s tn 100
rtnb tnb_s tnb 100

* WEIGHTS THROUGH 100 OHM
vp0 p0_s 0 {vdd}
vp1 p1_s 0 0
vp2 p2_s 0 0
vp3 p3_s 0 0
vn0 n0_s 0 {vdd}
vn1 n1_s 0 0
vn2 n2_s 0 0
vn3 n3_s 0 0
rp0 p0_s eqp0 100
rp1 p1_s eqp1 100
rp2 p2_s eqp2 100
rp3 p3_s eqp3 100
rn0 n0_s eqn0 100
rn1 n1_s eqn1 100
rn2 n2_s eqn2 100
rn3 n3_s eqn3 100

xdut tp tn tnb eqp0 eqp1 eqp2 eqp3 eqn0 eqn1 eqn2 eqn3 vbn yp xn vddh dvdd vl vss ffetap

.control
set num_threads=1

* LEAST WEIGHT
* The P tap draws from YP, the N tap pushes into XN, the twin draws from VL.
op
let current = -i(vyp)
set ip1 = $&current
let current = i(vxn)
set in1 = $&current

* FULL SCALE
alter vp1 dc = vd
alter vp2 dc = vd
alter vp3 dc = vd
alter vn1 dc = vd
alter vn2 dc = vd
alter vn3 dc = vd
op
let ip15 = -i(vyp)
let in15 = i(vxn)
let it15 = -i(vvl)

* ERRORS IN LEAST WEIGHTS
let p_error = abs(ip15 / $ip1 - 15)
let n_error = abs(in15 / $in1 - 15)
let twin_ratio = it15 / in15
let leg_error = max(p_error, n_error)
let p_lsb_ma = 1000 * $ip1
let n_lsb_ma = 1000 * $in1
let p_full_ma = 1000 * ip15
let n_full_ma = 1000 * in15
echo "tap_p_lsb_ma = $&p_lsb_ma"
echo "tap_n_lsb_ma = $&n_lsb_ma"
echo "tap_p_full_ma = $&p_full_ma"
echo "tap_n_full_ma = $&n_full_ma"
echo "twin_ratio = $&twin_ratio"
echo "leg_error_lsb = $&leg_error"
.endc
.end
