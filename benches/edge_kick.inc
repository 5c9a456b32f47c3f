* KICK AGAINST THE MAIN GATE
* K falls with GP on a rising pad edge and J rises with GN on a falling one.
* Each kick node's midpoint crossing is searched from half a UI before the
* main gate's own crossing on that edge. A crossing that is not found there,
* or not within half a UI of the gate's, counts as a missed kick. Each time is
* preset, so that a failed search leaves a value that the checks can read.
let kick_mid = (vh[0] + dv[0])/2
let half_ui = ui/2
let tk1 = gp1 - half_ui
let tk3 = gp3 - half_ui
let tk5 = gp5 - half_ui
let tj2 = gn2 - half_ui
let tj4 = gn4 - half_ui
let tj6 = gn6 - half_ui
let kick1 = 0
let kick3 = 0
let kick5 = 0
let kick2 = 0
let kick4 = 0
let kick6 = 0
meas tran kick1 when v(xcore.xpre.xph.k)=$&kick_mid fall=1 td=$&tk1
meas tran kick3 when v(xcore.xpre.xph.k)=$&kick_mid fall=1 td=$&tk3
meas tran kick5 when v(xcore.xpre.xph.k)=$&kick_mid fall=1 td=$&tk5
meas tran kick2 when v(xcore.xpre.xpl.j)=$&gn_mid rise=1 td=$&tj2
meas tran kick4 when v(xcore.xpre.xpl.j)=$&gn_mid rise=1 td=$&tj4
meas tran kick6 when v(xcore.xpre.xpl.j)=$&gn_mid rise=1 td=$&tj6
let kick_missed = 0
if abs(kick1 - gp1) > half_ui
  let kick_missed = kick_missed + 1
end
if abs(kick3 - gp3) > half_ui
  let kick_missed = kick_missed + 1
end
if abs(kick5 - gp5) > half_ui
  let kick_missed = kick_missed + 1
end
if abs(kick2 - gn2) > half_ui
  let kick_missed = kick_missed + 1
end
if abs(kick4 - gn4) > half_ui
  let kick_missed = kick_missed + 1
end
if abs(kick6 - gn6) > half_ui
  let kick_missed = kick_missed + 1
end

* The first carry edge of each side follows a run of four equal bits.
let kick_pc_ps = (kick1 - gp1)*1e12
let kick_nc_ps = (kick2 - gn2)*1e12
echo "kick_pc_ps = $&kick_pc_ps"
echo "kick_nc_ps = $&kick_nc_ps"
echo "kick_missed = $&kick_missed"
