* medring burst: power-down, wake-up, PRBS7 burst, power-down with data running
.include $ROOT/benches/burst_host.inc

.param code={vl_code} weight=0
.param ui=0.4n tmax=100p
.param ten=21.3n
* READY rises about 77 ns after EN; data starts 40 ns after that, 0.1 ns
* after a clock edge, so one data edge lands close to DRV_EN falling.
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
