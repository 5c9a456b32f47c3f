* medring static_midnode: wake-up, microseconds of static one and of static zero, power-down
.include $ROOT/benches/burst_host.inc

.param code={vl_code} weight=0
.param ui=0.4n
* The step ceiling is 1 ns, against 100 ps in burst.sp, to shorten the static
* phases. The host clock still forces about 60 time points into every 4 ns
* period, and the truncation error sets the step at the data edges.
.param tmax=1n
.param ten=21.3n
.param tone={ten + 116.8n}
.param tstatic=3u
.param toff={tone + 2*tstatic}
.param tstop={toff + 25n}

* ENABLE FROM THE HOST
ven en_s 0 pwl(0 0 {ten} 0 {ten + 30p} {vdd} {toff} {vdd} {toff + 30p} 0)
ren en_s en 100

* DATA
* Static one, then static zero, with DPOST one UI behind DIN.
vdin din_s 0 pwl(0 0 {tone} 0 {tone + 30p} {vdd} {tone + tstatic} {vdd} {tone + tstatic + 30p} 0)
vdpost dpost_s 0 pwl(0 0 {tone + ui} 0 {tone + ui + 30p} {vdd} {tone + tstatic + ui} {vdd} {tone + tstatic + ui + 30p} 0)
rdin din_s din 100
rdpost dpost_s dpost 100

.include $ROOT/benches/burst_run.inc
.end
