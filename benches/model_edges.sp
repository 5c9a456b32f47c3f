* medring model edges: the junction's rising and falling edges and VL's response to each, code 4, FFE off
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/ring.inc

.param code=4 weight=0

* DATA
* DIN low until tdata, one for 20 UI, then low again: a rising and a falling
* edge, each after 20 ns of the other level, so that VL's response to each
* edge runs out before the next. DPOST is DIN one UI later.
.param ui=0.4n tdrv=0.5n tdata=20.5n tfall={tdata + 20*ui} tstop={tfall + 20n}
.csparam ui={ui}
.csparam tdata={tdata}
.csparam tfall={tfall}
.csparam tstop={tstop}
.csparam tdrv={tdrv}
vdin din_s 0 pwl(0 0 {tdata} 0 {tdata + 30p} {vdd} {tfall} {vdd} {tfall + 30p} 0)
vdpost dpost_s 0 pwl(0 0 {tdata + ui} 0 {tdata + ui + 30p} {vdd} {tfall + ui} {vdd} {tfall + ui + 30p} 0)
rdin din_s din 100
rdpost dpost_s dpost 100
vdrv drv_s 0 pwl(0 0 {tdrv} 0 {tdrv + 30p} {vdd})
rdrv drv_s drv_en 100

.include $ROOT/benches/edge_setup.inc

.control
set num_threads=1
save v(j) v(vl) v(din) v(xcore.gp) v(xcore.gn)
tran 10p $&tstop 0 20p
set wr_singlescale
set wr_vecnames
let vj = v(j)
let vl = v(vl)
let din = v(din)
let gp = v(xcore.gp)
let gn = v(xcore.gn)
wrdata edges.dat vj vl din gp gn
let t_stop = tstop
let t_rise = tdata
let t_fall = tfall
let t_drive = tdrv
set numdgt=12
print t_stop ui t_drive t_rise t_fall > edges.txt
.endc
.end
