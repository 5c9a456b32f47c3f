* medring model edges: the junction's rising and falling edges and VL's response to each, code 4, FFE off
.include $ROOT/spice/medring_core.sp
.include $ROOT/benches/ring.inc

.param code=4 weight=0

* DATA
* DIN low until tdata, one for 20 UI, then low again: a rising and a falling
* edge, each after 20 ns of the other level, so that VL's response to each
* edge runs out before the next. From tctx, 16 bits of data (1011001110001010)
* give edges after runs of one to three bits, as in PRBS7. DPOST is DIN one UI
* later.
.param ui=0.4n tdrv=0.5n tdata=20.5n tfall={tdata + 20*ui} tctx={tfall + 20n} tstop={tctx + 20*ui}
.csparam ui={ui}
.csparam tdata={tdata}
.csparam tfall={tfall}
.csparam tctx={tctx}
.csparam tstop={tstop}
.csparam tdrv={tdrv}
.param c1={tctx} c2={tctx + ui} c3={tctx + 2*ui} c4={tctx + 4*ui} c5={tctx + 6*ui} c6={tctx + 9*ui}
+ c7={tctx + 12*ui} c8={tctx + 13*ui} c9={tctx + 14*ui} c10={tctx + 15*ui}
vdin din_s 0 pwl(0 0 {tdata} 0 {tdata + 30p} {vdd} {tfall} {vdd} {tfall + 30p} 0
+ {c1} 0 {c1 + 30p} {vdd} {c2} {vdd} {c2 + 30p} 0 {c3} 0 {c3 + 30p} {vdd} {c4} {vdd} {c4 + 30p} 0
+ {c5} 0 {c5 + 30p} {vdd} {c6} {vdd} {c6 + 30p} 0 {c7} 0 {c7 + 30p} {vdd} {c8} {vdd} {c8 + 30p} 0
+ {c9} 0 {c9 + 30p} {vdd} {c10} {vdd} {c10 + 30p} 0)
vdpost dpost_s 0 pwl(0 0 {tdata + ui} 0 {tdata + ui + 30p} {vdd} {tfall + ui} {vdd} {tfall + ui + 30p} 0
+ {c1 + ui} 0 {c1 + ui + 30p} {vdd} {c2 + ui} {vdd} {c2 + ui + 30p} 0 {c3 + ui} 0 {c3 + ui + 30p} {vdd}
+ {c4 + ui} {vdd} {c4 + ui + 30p} 0 {c5 + ui} 0 {c5 + ui + 30p} {vdd} {c6 + ui} {vdd} {c6 + ui + 30p} 0
+ {c7 + ui} 0 {c7 + ui + 30p} {vdd} {c8 + ui} {vdd} {c8 + ui + 30p} 0 {c9 + ui} 0 {c9 + ui + 30p} {vdd}
+ {c10 + ui} {vdd} {c10 + ui + 30p} 0)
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
let t_context = tctx
set numdgt=12
print t_stop ui t_drive t_rise t_fall t_context > edges.txt
.endc
.end
