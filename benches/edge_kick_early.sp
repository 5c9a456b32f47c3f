* medring kick_early: single edges with the carry kick made early by wider kick inverters and lagging main gates
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/ring.inc

.param code={vl_code} weight={eq} lag_units={kick_early - 1}
.include $ROOT/benches/edge_pattern.inc
.include $ROOT/benches/edge_setup.inc

* WIDER KICK INVERTERS
* Three times the widths of MPK, MNK, MPJ and MNJ in parallel with them, so
* each kick inverter is four times as wide. Widths and device types are
* copied from the pulsegen leaves and must follow them when those change.
xmpk_add xcore.xpre.xph.k xcore.gpb vddh vddh sky130_fd_pr__pfet_01v8_hvt L=0.15 W=318 nf=63
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmnk_add xcore.xpre.xph.k xcore.gpb dvdd dvdd sky130_fd_pr__nfet_01v8 L=0.15 W=576 nf=114
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmpj_add xcore.xpre.xpl.j xcore.gnb dvdd dvdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1152 nf=228
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmnj_add xcore.xpre.xpl.j xcore.gnb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=102 nf=21
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* LAGGING MAIN GATES
* In the second step MIM capacitors on GP (20 x 20 um, to DVDD) and GN
* (16 x 16 um, to VSS) as well. They delay GP more than GN, which moves the
* hand-over, and skew_ps shows by how much.
xlag_gp xcore.gp dvdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m={lag_units}
xlag_gn xcore.gn 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m={lag_units}

.control
set num_threads=1
.include $ROOT/benches/edge_wave_save.inc
.include $ROOT/benches/edge_run.inc
.include $ROOT/benches/edge_kick.inc
.include $ROOT/benches/edge_wave.inc
.endc
.end
