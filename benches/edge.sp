* medring edge: single edges of the transmit path with the stress of every stack and pre-driver device
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/ring.inc

.param code={vl_code} weight={eq}
.include $ROOT/benches/edge_pattern.inc
.include $ROOT/benches/edge_setup.inc

.control
set num_threads=1
.include $ROOT/benches/edge_wave_save.inc
.include $ROOT/benches/edge_run.inc
.include $ROOT/benches/edge_wave.inc
.endc
.end
