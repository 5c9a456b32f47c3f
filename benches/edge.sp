single-edge stress of the output stage and pre-driver, pulse onset swept
* Run by hand from benches/: ngspice -b edge.sp (typical corner). It prints
* the peak and settled stress of each case and is not part of the sign-off run.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vddh=3.6 code=0 skew=0
.param vlv={0.05*code}
.param base=20p
.param tmain={base+max(-skew,0)} tpulse={base+max(skew,0)}

.include ../build/xschem/inbuf.spice
.include ../build/xschem/lvlshift.spice
.include ../build/xschem/gatedrv_hi.spice
.include ../build/xschem/gatedrv_lo.spice
.include ../build/xschem/pulsegen_hi.spice
.include ../build/xschem/pulsegen_lo.spice
.include ../build/xschem/outstage.spice

* SUPPLIES AND INPUTS
vddh VDDH 0 {vddh}
vdvdd DVDD 0 {vdd}
vvl VL 0 {vlv}
vdata data 0 pwl(0 0 2n 0 2.03n {vdd} 4n {vdd} 4.03n 0)
rdin data DIN 100
rdpost data DPOST 100
ven en 0 pwl(0 0 0.5n 0 0.53n {vdd})
ren en DRV_EN 100
req EQ 0 100

* PRE-DRIVER FROM ITS LEAVES
* This is the netlist of predriver.sp with one change: the pulse generators
* and the gate drivers take their triggers (UH, VR) through ideal delay
* lines, so the pulse onset moves by skew against GP and GN. Both paths keep
* a common base delay, so skew = 0 is the design timing and a positive skew
* makes the pulses late.
xin DIN DPOST DRV_EN EQ EQ EQ EQ EQ EQ EQ EQ U V PDD TPL0 TPL1 TPL2 TPL3
+ TN0 TN1 TN2 TN3 TNB0 TNB1 TNB2 TNB3 DVDD 0 inbuf
xlsp U PDD UH UHB VDDH DVDD DVDD 0 lvlshift
xlsn V PDD VR VRB DVDD 0 DVDD 0 lvlshift
cuh UH DVDD 10f
cvr VR 0 10f
xdum UH UHM DVDD ideal_delay td={tmain}
xdup UH UHP DVDD ideal_delay td={tpulse}
xdlm VR VRM 0 ideal_delay td={tmain}
xdlp VR VRP 0 ideal_delay td={tpulse}
xgh UHM GP GPB VDDH DVDD gatedrv_hi
xgl VRM GN GNB DVDD 0 gatedrv_lo
xpl UHP NC VDDH DVDD pulsegen_lo
xph VRP PC DVDD 0 pulsegen_hi

* OUTPUT STAGE AND RING
xout GP GPB PC NC GN GNB K YP XN VDDH DVDD VL 0 outstage
cgp GP DVDD 20f
cpc PC 0 20f
cnc NC 0 20f
cgn GN 0 20f
cyp YP 0 20f
cxn XN 0 20f
cpad K 0 150f
rring K J 100
cj J 0 50f

.subckt ideal_delay in out ref td=20p
ein a ref in ref 1
rs a b 50
tline b ref c ref z0=50 td={td}
rt c ref 50
eout out ref c ref 2
.ends ideal_delay

.control
set num_threads=1
option klu
let codes = vector(2)
let codes[1] = 15
let skews = vector(3)
let skews[0] = -20e-12
let skews[1] = 0
let skews[2] = 20e-12
let ic = 0
while ic < 2
  let is = 0
  while is < 3
    let c = codes[ic]
    let s = skews[is]
    alterparam code = $&c
    alterparam skew = $&s
    reset
    tran 2p 6n
    let vh = v(vddh)
    let lo = v(vl)
    let sw = vh - lo
    * every terminal pair of the output stage and its keepers
    let s1 = abs(v(vddh)-v(gp))
    let s1 = (s1+abs(v(vddh)-v(yp))+abs(s1-abs(v(vddh)-v(yp))))/2
    let s1 = (s1+abs(v(gp)-v(yp))+abs(s1-abs(v(gp)-v(yp))))/2
    let s2 = abs(v(pc)-v(yp))
    let s2 = (s2+abs(v(yp)-v(k))+abs(s2-abs(v(yp)-v(k))))/2
    let s2 = (s2+abs(v(pc)-v(k))+abs(s2-abs(v(pc)-v(k))))/2
    let s3 = abs(v(nc)-v(xn))
    let s3 = (s3+abs(v(k)-v(xn))+abs(s3-abs(v(k)-v(xn))))/2
    let s3 = (s3+abs(v(nc)-v(k))+abs(s3-abs(v(nc)-v(k))))/2
    let s4 = abs(v(gn)-v(vl))
    let s4 = (s4+abs(v(xn)-v(vl))+abs(s4-abs(v(xn)-v(vl))))/2
    let s4 = (s4+abs(v(gn)-v(xn))+abs(s4-abs(v(gn)-v(xn))))/2
    let s5 = abs(v(gp)-v(dvdd))
    let s5 = (s5+abs(v(yp)-v(dvdd))+abs(s5-abs(v(yp)-v(dvdd))))/2
    let s5 = (s5+abs(v(gn)-v(dvdd))+abs(s5-abs(v(gn)-v(dvdd))))/2
    let s5 = (s5+abs(v(xn)-v(dvdd))+abs(s5-abs(v(xn)-v(dvdd))))/2
    let sa = (s1+s2+abs(s1-s2))/2
    let sb = (s3+s4+abs(s3-s4))/2
    let sc = (sa+sb+abs(sa-sb))/2
    let stress = (sc+s5+abs(sc-s5))/2
    * edge starts: the pad leaves its settled level by 10% of the swing
    let krise = lo[0] + 0.1*sw[0]
    let kfall = vh[0] - 0.1*sw[0]
    meas tran tr when v(k)=$&krise rise=1 td=1.5n
    meas tran tf when v(k)=$&kfall fall=1 td=3.5n
    let tr1 = tr + 100e-12
    let tf1 = tf + 100e-12
    meas tran peak max stress from=1.5n to=6n
    meas tran set0 max stress from=1.5n to=$&tr
    meas tran set1 max stress from=$&tr1 to=$&tf
    meas tran set2 max stress from=$&tf1 to=6n
    meas tran padmax max v(k) from=1.5n to=6n
    meas tran padmin min v(k) from=1.5n to=6n
    meas tran jmin min v(j) from=1.5n to=6n
    let settled = (set0+set1+abs(set0-set1))/2
    let settled = (settled+set2+abs(settled-set2))/2
    let padmargin = vh[0] - padmax
    if padmin < padmargin
      let padmargin = padmin
    end
    let sps = s*1e12
    echo "code $&c skew_ps $&sps stress_peak_v = $&peak stress_settled_v = $&settled pad_margin_v = $&padmargin junction_min_v = $&jmin"
    let is = is + 1
  end
  let ic = ic + 1
end
.endc
.end
