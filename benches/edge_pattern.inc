* SINGLE-EDGE DATA PATTERN
* 0 1111 0000 1 0 1 000: a rising and a falling edge after four equal bits,
* so the tap is on at both, then two lone ones and a lone zero. DPOST is DIN one
* UI later, as the host's serialiser sends it.
.param ui=0.4n tdrv=0.5n tdata=4.5n tstop={tdata + 14*ui + 1.2n}
.csparam ui={ui}
.csparam tdata={tdata}
.csparam tstop={tstop}
.param t0={tdata} t1={tdata + 4*ui} t2={tdata + 8*ui} t3={tdata + 9*ui} t4={tdata + 10*ui} t5={tdata + 11*ui}
vdin din_s 0 pwl(0 0 {t0} 0 {t0 + 30p} {vdd} {t1} {vdd} {t1 + 30p} 0 {t2} 0 {t2 + 30p} {vdd}
+ {t3} {vdd} {t3 + 30p} 0 {t4} 0 {t4 + 30p} {vdd} {t5} {vdd} {t5 + 30p} 0)
vdpost dpost_s 0 pwl(0 0 {t0 + ui} 0 {t0 + ui + 30p} {vdd} {t1 + ui} {vdd} {t1 + ui + 30p} 0
+ {t2 + ui} 0 {t2 + ui + 30p} {vdd} {t3 + ui} {vdd} {t3 + ui + 30p} 0 {t4 + ui} 0 {t4 + ui + 30p} {vdd}
+ {t5 + ui} {vdd} {t5 + ui + 30p} 0)
rdin din_s din 100
rdpost dpost_s dpost 100

* DRIVE ENABLE
* DRV_EN rises after the operating point, as the sequencer raises it.
vdrv drv_s 0 pwl(0 0 {tdrv} 0 {tdrv + 30p} {vdd})
rdrv drv_s drv_en 100
