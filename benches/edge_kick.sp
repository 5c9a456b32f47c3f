* medring kick: single edges with the carry kick made late by kit capacitors on the kick nodes
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/ring.inc

.param code={vl_code} weight={eq} late_units={kick_late}
.include $ROOT/benches/edge_pattern.inc
.include $ROOT/benches/edge_setup.inc

* LATE KICK
* MIM capacitors on the kick nodes, in units of 30 x 30 um on K (to DVDD) and
* 22 x 22 um on J (to VSS). They reach K and J by their names in the
* flattened netlist. Zero units is the circuit of the edge bench.
xlate_k xcore.xpre.xph.k dvdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m={late_units}
xlate_j xcore.xpre.xpl.j 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m={late_units}

.control
set num_threads=1
.include $ROOT/benches/edge_wave_save.inc
.include $ROOT/benches/edge_run.inc
.include $ROOT/benches/edge_kick.inc
.include $ROOT/benches/edge_wave.inc
.endc
.end
