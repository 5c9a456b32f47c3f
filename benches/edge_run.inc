.include $ROOT/benches/edge_save.inc
tran 20p $&tstop

* SUPPLY LEVELS
define big(a, b) ((a) + (b) + abs((a) - (b)))/2
let vh = v(vddh)
let dv = v(dvdd)

* LEVEL SHIFTERS AFTER THE OPERATING POINT
* Before DRV_EN rises every shifter must sit in its power-down state: GP at
* DVDD and GN at VSS, so the stack holds the pad at VDDH, and both tap
* switches off (TP at DVDD, TN at VSS).
let vdd = vdd_level
meas tran gp_start find v(xcore.gp) at=0.4n
meas tran gn_start find v(xcore.gn) at=0.4n
meas tran tp_start find v(xcore.tp) at=0.4n
meas tran tn_start find v(xcore.tn) at=0.4n
let shifter_wrong = 0
if gp_start > v(dvdd)[0] + 0.1*vdd
  let shifter_wrong = shifter_wrong + 1
end
if gn_start > 0.1*vdd
  let shifter_wrong = shifter_wrong + 1
end
if tp_start > v(dvdd)[0] + 0.1*vdd
  let shifter_wrong = shifter_wrong + 1
end
if tn_start > 0.1*vdd
  let shifter_wrong = shifter_wrong + 1
end

* EDGE ONSETS
* An edge starts when the pad leaves the level it held just before the edge
* by 10% of the swing. The first edge follows a long settled level; its delay
* from the data edge (0.55 ns at ff_hot to about 1.1 ns at ss_cold) places
* the reading of each later edge's starting level 0.15 ns before that edge is
* due at the pad. A de-emphasised level, or a lone bit that does not reach its
* rail, still gives every edge its onset. The deck drives six edges, rising
* first. The onsets here place the fall time, the lone zero and the readings of
* the decks built on this one; python/medring/post.py takes its own onsets,
* the same way, for the stress windows.
meas tran vl_mean avg v(vl) from=1n to=2.9n
let swing = vh[0] - vl_mean
let step = 0.1*swing
let t_from = tdata - 0.2n
let ta = tdata + 0.35n
meas tran lev1 find v(ring_k) at=$&ta
let k1 = lev1 + step
meas tran on1 when v(ring_k)=$&k1 rise=1 td=$&ta
let lat = on1 - tdata - 0.15n
let tb = tdata + 4*ui + lat
let tc = tdata + 8*ui + lat
let td = tdata + 9*ui + lat
let te = tdata + 10*ui + lat
let tf = tdata + 11*ui + lat
meas tran lev2 find v(ring_k) at=$&tb
meas tran lev3 find v(ring_k) at=$&tc
meas tran lev4 find v(ring_k) at=$&td
meas tran lev5 find v(ring_k) at=$&te
meas tran lev6 find v(ring_k) at=$&tf
let k2 = lev2 - step
let k3 = lev3 + step
let k4 = lev4 - step
let k5 = lev5 + step
let k6 = lev6 - step
meas tran on2 when v(ring_k)=$&k2 fall=1 td=$&tb
meas tran on3 when v(ring_k)=$&k3 rise=1 td=$&tc
meas tran on4 when v(ring_k)=$&k4 fall=1 td=$&td
meas tran on5 when v(ring_k)=$&k5 rise=1 td=$&te
meas tran on6 when v(ring_k)=$&k6 fall=1 td=$&tf
* GP AGAINST GN
* Each gate's midpoint crossing on every edge; skew is the largest gap.
let gp_mid = (vh[0] + dv[0])/2
let gn_mid = vdd/2
meas tran gp1 when v(xcore.gp)=$&gp_mid fall=1 td=$&t_from
meas tran gn1 when v(xcore.gn)=$&gn_mid fall=1 td=$&t_from
meas tran gp2 when v(xcore.gp)=$&gp_mid rise=1 td=$&t_from
meas tran gn2 when v(xcore.gn)=$&gn_mid rise=1 td=$&t_from
meas tran gp3 when v(xcore.gp)=$&gp_mid fall=2 td=$&t_from
meas tran gn3 when v(xcore.gn)=$&gn_mid fall=2 td=$&t_from
meas tran gp4 when v(xcore.gp)=$&gp_mid rise=2 td=$&t_from
meas tran gn4 when v(xcore.gn)=$&gn_mid rise=2 td=$&t_from
meas tran gp5 when v(xcore.gp)=$&gp_mid fall=3 td=$&t_from
meas tran gn5 when v(xcore.gn)=$&gn_mid fall=3 td=$&t_from
meas tran gp6 when v(xcore.gp)=$&gp_mid rise=3 td=$&t_from
meas tran gn6 when v(xcore.gn)=$&gn_mid rise=3 td=$&t_from
let skew_rise_ps = big(big(abs(gp1 - gn1), abs(gp3 - gn3)), abs(gp5 - gn5))*1e12
let skew_fall_ps = big(big(abs(gp2 - gn2), abs(gp4 - gn4)), abs(gp6 - gn6))*1e12
let skew_ps = big(skew_rise_ps, skew_fall_ps)
let gp_lead_rise_ps = (gn1 - gp1)*1e12
let gp_lead_fall_ps = (gn2 - gp2)*1e12

* HOLD RELEASE BEFORE THE DRIVE ENABLE
* The high-domain shifters are held by PDH. The drive enable that opens U and
* V must rise only after PDH has released them, or the first edge is lost in
* the high domain while the low domain takes it.
let pdh_mid = (vh[0] + dv[0])/2
meas tran t_pdh when v(xcore.xpre.pdh)=$&pdh_mid fall=1
meas tran t_enl when v(xcore.xpre.xin.enl)=$&gn_mid rise=1
let hold_release_margin_ps = (t_enl - t_pdh)*1e12

* FALL TIME AND LONE ZERO
* The first falling edge from 20% to 80% of the swing below its starting
* level, and how far the lone zero gets toward VL, in percent of the swing.
let f20 = lev2 - 0.2*swing
let f80 = lev2 - 0.8*swing
meas tran tf20 when v(ring_k)=$&f20 fall=1 td=$&tb
meas tran tf80 when v(ring_k)=$&f80 fall=1 td=$&tb
let fall_ps = (tf80 - tf20)*1e12
let tz = on5 + 100p
meas tran lone_zero_min min v(ring_k) from=$&on4 to=$&tz
let lone_zero_pct = (lev4 - lone_zero_min)/swing*100

echo "skew_ps = $&skew_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "gp_lead_rise_ps = $&gp_lead_rise_ps"
echo "gp_lead_fall_ps = $&gp_lead_fall_ps"
echo "vl_start_v = $&vl_mean"
echo "shifter_wrong = $&shifter_wrong"
echo "hold_release_margin_ps = $&hold_release_margin_ps"
echo "fall_ps = $&fall_ps"
echo "lone_zero_pct = $&lone_zero_pct"
