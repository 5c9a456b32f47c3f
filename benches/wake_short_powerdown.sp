* medring wake_short_powerdown: burst, EN low for 20 ns, second wake-up and burst
.include $ROOT/benches/burst_host.inc

.param code={vl_code} weight=0
.param ui=0.4n tmax=100p
.param ten=21.3n
.param tdata={ten + 116.8n}
.param toff={tdata + 5*ui + 127*ui + 1.6n}
* EN rises again 1.5 ns ahead of a clock edge, against 0.7 ns the first time,
* so the second READY lags EN by 0.8 ns more. The second data still starts
* 40.1 ns after the clock edge that raises READY.
.param ten2={toff + 20n}
.param tdata2={ten2 + 117.6n}
.param toff2={tdata2 + 5*ui + 127*ui + 1.6n}
.param tstop={toff2 + 25n}

* ENABLE FROM THE HOST
ven en_s 0 pwl(0 0 {ten} 0 {ten + 30p} {vdd} {toff} {vdd} {toff + 30p} 0
+ {ten2} 0 {ten2 + 30p} {vdd} {toff2} {vdd} {toff2 + 30p} 0)
ren en_s en 100

* DATA
* Data runs through the short power-down, as in burst.sp, and is held low
* through the second wake-up, as through the first.
vgate gate_s 0 pwl(0 0 {tdata - 0.2n} 0 {tdata - 0.17n} 1 {ten2 + 0.2n} 1 {ten2 + 0.23n} 0
+ {tdata2 - 0.2n} 0 {tdata2 - 0.17n} 1)
xdata din dpost gate_s 0 prbs7_gated rate=2.5 vhigh={vdd} delay={tdata}

.include $ROOT/benches/burst_run.inc
.end
