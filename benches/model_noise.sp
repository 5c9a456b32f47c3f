* medring model noise: noise of the two gate drivers at their trip points, with the stage as their load
.include $ROOT/benches/ring.inc

* SUPPLIES
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}
vvl vl 0 0.2

* DRIVER INPUTS THROUGH 100 OHM
* Each input is moved to the level that puts its gate at mid-swing. The
* other gate stays parked, as between the edges of a data stream.
vuh uh_s 0 dc {vddh - vdd/2} ac 1
vvr vr_s 0 dc {vdd/2} ac 1
ruh uh_s uh 100
rvr vr_s vr 100
vpdd pdd 0 0
.csparam vdd_level={vdd}
.csparam vddh_level={vddh}

xgh uh gp gpb vddh dvdd gatedrv_hi
xgl vr gn gnb dvdd 0 gatedrv_lo
xph gpb pc yp vddh dvdd 0 pdd pulsegen_hi
xpl gnb nc xn vddh dvdd 0 pulsegen_lo
xout gp gpb pc nc gn gnb ring_k yp xn vddh dvdd vl 0 outstage
xring ring_k j 0 ring

.control
set num_threads=1
let vd = vdd_level
let vh = vddh_level

* TRIP POINTS BY BISECTION
* Each gate is taken to its mid-swing level: GP falls as UH rises, GN falls
* as VR rises, each through three inverting stages. The gate's noise is
* integrated from 1.25 GHz, the data's Nyquist frequency, to 100 GHz. Below
* it a .noise run amplifies by the chain's DC gain at its trip point, which
* an edge of some tens of picoseconds never has.
let low = vh - vd
let high = vh
repeat 40
  let mid = (low + high)/2
  alter vuh dc = mid
  op
  if v(gp) < (vh + vd)/2
    let high = mid
  else
    let low = mid
  end
end
alter vuh dc = mid
op
let gp_trip_v = v(gp)
echo "gp_trip_v = $&gp_trip_v"
noise v(gp) vuh dec 20 1.25e9 1e11
let gp_noise_v = sqrt(onoise_total)
echo "gp_noise_v = $&gp_noise_v"

alter vuh dc = vh
let low = 0
let high = vd
repeat 40
  let mid = (low + high)/2
  alter vvr dc = mid
  op
  if v(gn) < vd/2
    let high = mid
  else
    let low = mid
  end
end
alter vvr dc = mid
op
let gn_trip_v = v(gn)
echo "gn_trip_v = $&gn_trip_v"
noise v(gn) vvr dec 20 1.25e9 1e11
let gn_noise_v = sqrt(onoise_total)
echo "gn_noise_v = $&gn_noise_v"
.endc
.end
