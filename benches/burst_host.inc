* MEDRING TOP AND THE HOST'S CLOCK AND RESET
* The deck sets code, weight, ui, tmax and tstop, and drives EN, DIN and DPOST.
.include $ROOT/spice/medring.sp
.include $ROOT/benches/stimulus.inc
.include $ROOT/benches/ring.inc

.param tclk=4n
.csparam ui={ui}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam vdd_level={vdd}

* SUPPLIES
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}
vvref vref 0 {vref}

* CLOCK AND RESET FROM THE HOST
vclk clk_s 0 pulse(0 {vdd} 2n 30p 30p {tclk/2 - 30p} {tclk})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 5n 0 5.03n {vdd})
rrst rst_s rst_n 100
