* medring outstage: on-resistance of the pull-up and pull-down halves at the pad

.param vl=0.75
.csparam vl={vl}
.csparam vh={vddh}
.csparam vd={vdd}

* SUPPLIES
vvddh vddh 0 {vddh}
vdvdd dvdd 0 {vdd}
vvl vl 0 {vl}
vvss vss 0 0

* GATES THROUGH 100 OHM
* Pull-up: GP at DVDD turns M1 on, GN at 0 parks M4 and lets MKN hold XN.
* The pull-down levels are set in the control block.
vgp gp_s 0 {vdd}
vgn gn_s 0 0
vpc pc_s 0 {vdd}
vnc nc_s 0 {vdd}
rgp gp_s gp 100
rgn gn_s gn 100
rpc pc_s pc 100
rnc nc_s nc 100
rgpb gp gpb 100
rgnb gn gnb 100

* PAD
vpad pad 0 {vddh}

xdut gp gpb pc nc gn gnb pad yp xn vddh dvdd vl vss outstage

.control
set num_threads=1

* PULL-UP
* Slope of the pad current over the last 100 mV below VDDH. Each op makes a
* new plot, so the currents are kept in variables.
alter vpad dc = vh - 0.15
op
let current = i(vpad)
set iu1 = $&current
alter vpad dc = vh - 0.05
op
let current = i(vpad)
set iu2 = $&current
let r_up = 0.1 / abs($iu1 - $iu2)
set r_up = $&r_up

* PULL-DOWN
alter vgp dc = vh
alter vgn dc = vd
alter vpad dc = vl + 0.05
op
let current = i(vpad)
set id1 = $&current
alter vpad dc = vl + 0.15
op
let current = i(vpad)
set id2 = $&current
let r_down = 0.1 / abs($id2 - $id1)
let r_stack = max(r_down, $r_up)
echo "outstage_r_up_ohm = $r_up"
echo "outstage_r_down_ohm = $&r_down"
echo "stack_ohm = $&r_stack"
.endc
.end
