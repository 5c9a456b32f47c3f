* medring deemphasis: FFE de-emphasis of the one and zero levels against VL code and tap weight
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/ring.inc

.param code={vl_code} weight={eq}
.include $ROOT/benches/edge_pattern.inc
.include $ROOT/benches/edge_setup.inc

.control
set num_threads=1
.include $ROOT/benches/edge_run.inc

* FIRST BIT AGAINST THE END OF THE RUN
* The tap is off during the first bit of each four-bit run, while DPOST still
* holds the bit before the edge, and on for the three bits after it. The first
* bit is read 0.15 ns before the second bit is due, as lev1 to lev6 are read
* before each edge, with the UI counted from the first bit's own edge onset
* (on1 for the ones, on2 for the zeros). The falling edges start later than
* the rising ones, so a reading placed from on1 alone would fall inside the
* falling edge. The run's end is lev2 (ones) or lev3 (zeros). Positive
* de-emphasis moves the level toward mid-swing.
let t_one = on1 + ui - 0.15n
let t_zero = on2 + ui - 0.15n
meas tran pad_first_one find v(ring_k) at=$&t_one
meas tran pad_first_zero find v(ring_k) at=$&t_zero
meas tran j_first_one find v(j) at=$&t_one
meas tran j_first_zero find v(j) at=$&t_zero
meas tran j_run_one find v(j) at=$&tb
meas tran j_run_zero find v(j) at=$&tc
let pad_deemph_one_mv = (pad_first_one - lev2)*1e3
let pad_deemph_zero_mv = (lev3 - pad_first_zero)*1e3
let j_deemph_one_mv = (j_first_one - j_run_one)*1e3
let j_deemph_zero_mv = (j_run_zero - j_first_zero)*1e3

* TAP SWITCHES AGAINST THE SECOND BIT
* How far each tap switch's turn-on (TP or TN rising through its midpoint)
* leads the start of the second bit at the pad, taken as the run's edge onset
* plus one UI. A large lead means the first bit is read with the tap on.
let tp_mid = (dv[0] + vh[0])/2
let t_p = tdata
let t_n = tdata + 4*ui
meas tran tp_on when v(xcore.tp)=$&tp_mid rise=1 td=$&t_p
meas tran tn_on when v(xcore.tn)=$&gn_mid rise=1 td=$&t_n
let tap_p_lead_ps = (on1 + ui - tp_on)*1e12
let tap_n_lead_ps = (on2 + ui - tn_on)*1e12

echo "pad_first_one_v = $&pad_first_one"
echo "pad_run_one_v = $&lev2"
echo "pad_first_zero_v = $&pad_first_zero"
echo "pad_run_zero_v = $&lev3"
echo "pad_deemph_one_mv = $&pad_deemph_one_mv"
echo "pad_deemph_zero_mv = $&pad_deemph_zero_mv"
echo "j_deemph_one_mv = $&j_deemph_one_mv"
echo "j_deemph_zero_mv = $&j_deemph_zero_mv"
echo "tap_p_lead_ps = $&tap_p_lead_ps"
echo "tap_n_lead_ps = $&tap_n_lead_ps"
.endc
.end
