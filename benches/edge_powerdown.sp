* medring powerdown: one data edge placed about DRV_EN falling, and the stage's return to its one state
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/ring.inc

.param code={vl_code} weight=0 rise={data_rise} shift={edge_ps*1e-12}
.param ui=0.4n tdrv=0.5n tdata=4.5n toff=7.8n tpd=4n tedge={toff + shift} tstop={toff + 5n}
.csparam ui={ui}
.csparam toff={toff}
.csparam tpd={tpd}
.csparam tstop={tstop}
.csparam data_rise={rise}

* DATA
* For a falling data edge DIN rises at tdata, so the pad has held its one
* level for three nanoseconds before the swept edge. For a rising one DIN
* holds zero until the swept edge. DPOST is DIN one UI later, and the tap is
* off (EQP = EQN = 0).
vdin din_s 0 pwl(0 0 {tdata} 0 {tdata + 30p} {vdd*(1 - rise)} {tedge} {vdd*(1 - rise)} {tedge + 30p} {vdd*rise})
vdpost dpost_s 0 pwl(0 0 {tdata + ui} 0 {tdata + ui + 30p} {vdd*(1 - rise)} {tedge + ui} {vdd*(1 - rise)}
+ {tedge + ui + 30p} {vdd*rise})
rdin din_s din 100
rdpost dpost_s dpost 100

* DRIVE ENABLE
* The sequencer drops BIAS_EN and LOOP_EN one 4 ns clock after DRV_EN, so
* the stage must be in its one state within tpd of DRV_EN falling. Bias and
* loop stay on here.
vdrv drv_s 0 pwl(0 0 {tdrv} 0 {tdrv + 30p} {vdd} {toff} {vdd} {toff + 30p} 0)
rdrv drv_s drv_en 100

.include $ROOT/benches/edge_setup.inc

.control
set num_threads=1
.include $ROOT/benches/edge_save.inc
tran 20p $&tstop
.include $ROOT/benches/edge_stress.inc

* WINDOW AND LEVELS
* Everything is judged from 0.5 ns before DRV_EN falls, ahead of the pad's
* answer to the earliest edge.
let vdd = vdd_level
let t_judge = toff - 0.5n
let t_vl = toff - 1.5n
meas tran vl_mean avg v(vl) from=$&t_vl to=$&t_judge
let swing = vh[0] - vl_mean
let step = 0.1*swing
meas tran pad_start find v(ring_k) at=$&t_judge

* PAD EDGES
* An edge starts when the pad leaves the level it held before by 10% of the
* swing, as in the edge bench. The first edge moves away from the starting
* level, the second from the turning point after the first. Times of edges
* that do not happen stay at zero.
let on_first = 0
let on_second = 0
let pad_turn_v = pad_start
let pad_edges = 0
if pad_start > vh[0] - 2*step
  let k_first = pad_start - step
  meas tran on_first when v(ring_k)=$&k_first fall=1 td=$&t_judge
  if on_first > 0
    let pad_edges = 1
    meas tran pad_turn_v min v(ring_k) from=$&on_first to=$&tstop
    let k_second = pad_turn_v + step
    meas tran on_second when v(ring_k)=$&k_second rise=1 td=$&on_first
  end
else
  let k_first = pad_start + step
  meas tran on_first when v(ring_k)=$&k_first rise=1 td=$&t_judge
  if on_first > 0
    let pad_edges = 1
    meas tran pad_turn_v max v(ring_k) from=$&on_first to=$&tstop
    let k_second = pad_turn_v - step
    meas tran on_second when v(ring_k)=$&k_second fall=1 td=$&on_first
  end
end
if on_second > 0
  let pad_edges = 2
end

* STRESS
meas tran stress_peak_v max stress from=$&t_judge to=$&tstop
meas tran pulse_stress_v max pstress from=$&t_judge to=$&tstop
meas tran well_forward_v max fwd from=$&t_judge to=$&tstop
let stress_settled_v = 0
let settled_from = t_judge
if pad_edges > 0
  meas tran set_a max stress from=$&t_judge to=$&on_first
  let stress_settled_v = set_a
  let settled_from = on_first + 100p
end
if pad_edges > 1
  if on_second > settled_from
    meas tran set_b max stress from=$&settled_from to=$&on_second
    let stress_settled_v = big(stress_settled_v, set_b)
  end
  let settled_from = big(settled_from, on_second + 100p)
end
meas tran set_c max stress from=$&settled_from to=$&tstop
let stress_settled_v = big(stress_settled_v, set_c)

* PAD AND JUNCTION
meas tran pad_max max v(ring_k) from=$&t_judge to=$&tstop
meas tran pad_min min v(ring_k) from=$&t_judge to=$&tstop
meas tran junction_min_v min v(j) from=$&t_judge to=$&tstop
let pad_margin_v = vh[0] - pad_max
if pad_min < pad_margin_v
  let pad_margin_v = pad_min
end

* POWER-DOWN STATE
* The one state: the pad within 5% of the swing of VDDH from tpd after DRV_EN
* falls to the end, with GP at DVDD and GN at VSS within 10% of DVDD at tpd.
* pd_settle_ns is the last time the pad rises into that band, after DRV_EN
* falls, or zero where it never left the band.
let pd_band = vh[0] - 0.05*swing
let t_pd = toff + tpd
meas tran pad_held min v(ring_k) from=$&t_pd to=$&tstop
meas tran gp_pd find v(xcore.gp) at=$&t_pd
meas tran gn_pd find v(xcore.gn) at=$&t_pd
let pd_reached = 1
if pad_held < pd_band
  let pd_reached = 0
end
if abs(gp_pd - dv[0]) > 0.1*vdd
  let pd_reached = 0
end
if gn_pd > 0.1*vdd
  let pd_reached = 0
end
let pd_last_rise = 0
meas tran pd_last_rise when v(ring_k)=$&pd_band rise=last td=$&t_judge
let pd_settle_ns = 0
if pd_last_rise > toff
  let pd_settle_ns = (pd_last_rise - toff)*1e9
end

echo "stress_peak_v = $&stress_peak_v"
echo "stress_settled_v = $&stress_settled_v"
echo "pad_margin_v = $&pad_margin_v"
echo "junction_min_v = $&junction_min_v"
echo "well_forward_v = $&well_forward_v"
echo "pulse_stress_v = $&pulse_stress_v"
echo "pad_edges = $&pad_edges"
echo "pad_turn_v = $&pad_turn_v"
echo "pd_settle_ns = $&pd_settle_ns"
echo "pd_reached = $&pd_reached"
.endc
.end
