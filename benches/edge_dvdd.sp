* medring dvdd: current that DVDD sources and sinks during a run of ones and a run of zeros
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/ring.inc

.param code={vl_code} weight={eq}
.include $ROOT/benches/edge_pattern.inc
.include $ROOT/benches/edge_setup.inc

.control
set num_threads=1
save i(vdvdd)
.include $ROOT/benches/edge_run.inc

* DVDD CURRENT
* Positive where DVDD sources current into the macro, negative where the
* macro returns current into DVDD. The run of ones lasts from the onset of its
* rising edge to the onset of the falling edge that ends it, and the run of
* zeros from there to the next onset. The held part of each run starts one UI
* and 100 ps after its onset, while the tap is on.
let dvdd_ma = -i(vdvdd)*1e3
let held_ones = on1 + ui + 100p
let held_zeros = on2 + ui + 100p
meas tran dvdd_ones_min_ma min dvdd_ma from=$&on1 to=$&on2
meas tran dvdd_ones_max_ma max dvdd_ma from=$&on1 to=$&on2
meas tran dvdd_ones_mean_ma avg dvdd_ma from=$&on1 to=$&on2
meas tran dvdd_ones_held_ma avg dvdd_ma from=$&held_ones to=$&on2
meas tran dvdd_zeros_min_ma min dvdd_ma from=$&on2 to=$&on3
meas tran dvdd_zeros_max_ma max dvdd_ma from=$&on2 to=$&on3
meas tran dvdd_zeros_mean_ma avg dvdd_ma from=$&on2 to=$&on3
meas tran dvdd_zeros_held_ma avg dvdd_ma from=$&held_zeros to=$&on3

echo "dvdd_ones_min_ma = $&dvdd_ones_min_ma"
echo "dvdd_ones_max_ma = $&dvdd_ones_max_ma"
echo "dvdd_ones_mean_ma = $&dvdd_ones_mean_ma"
echo "dvdd_ones_held_ma = $&dvdd_ones_held_ma"
echo "dvdd_zeros_min_ma = $&dvdd_zeros_min_ma"
echo "dvdd_zeros_max_ma = $&dvdd_zeros_max_ma"
echo "dvdd_zeros_mean_ma = $&dvdd_zeros_mean_ma"
echo "dvdd_zeros_held_ma = $&dvdd_zeros_held_ma"
.endc
.end
