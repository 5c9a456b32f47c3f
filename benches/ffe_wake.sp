* medring ffe_wake: the burst with EQP = EQN = 15 and DIN = DPOST = 0 through the wake-up
.include $ROOT/benches/burst_host.inc

.param code={vl_code} weight=15
.param ui=0.4n tmax=100p
.param ten=21.3n
.param tdata={ten + 116.8n}
.param toff={tdata + 5*ui + 127*ui + 1.6n}
.param tstop={toff + 25n}

* ENABLE FROM THE HOST
ven en_s 0 pwl(0 0 {ten} 0 {ten + 30p} {vdd} {toff} {vdd} {toff + 30p} 0)
ren en_s en 100

* DATA
xdata din dpost 0 prbs7 rate=2.5 vhigh={vdd} delay={tdata}

.include $ROOT/benches/burst_run.inc
.end
