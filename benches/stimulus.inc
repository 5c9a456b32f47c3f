* PRBS7 DATA SOURCE
* x^7 + x^6 + 1 from a seven-flop XSPICE shift register. DPOST is the next
* stage of the same register, so it is DIN delayed by exactly one UI. Both
* leave through 30 ps ramps and 100 ohm, as from the host's serialiser.
.subckt prbs7 DIN DPOST VSS rate=2.5 vhigh=1.8 delay=1n
vclk clk VSS pulse(0 1 {delay} 50p 50p {0.5/rate*1e-9} {1e-9/rate})
aclk [clk] [dclk] clkbridge
a1 d1 dclk NULL NULL q1 NULL dff1
a2 q1 dclk NULL NULL q2 NULL dff0
a3 q2 dclk NULL NULL q3 NULL dff0
a4 q3 dclk NULL NULL q4 NULL dff0
a5 q4 dclk NULL NULL q5 NULL dff0
a6 q5 dclk NULL NULL q6 NULL dff0
a7 q6 dclk NULL NULL q7 NULL dff0
afb [q6 q7] d1 xor
aout [q6 q7] [din_ideal dpost_ideal] datadac
rdin din_ideal DIN 100
rdpost dpost_ideal DPOST 100
.model clkbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12)
.model dff0 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model datadac dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise=30p t_fall=30p)
.ends prbs7

* GATED PRBS7 DATA SOURCE
* The prbs7 register, running from delay on, with its bits let out while
* GATE is above 0.5 V. The gate is retimed by the bit clock and delayed once
* more for DPOST, so DPOST stays DIN one UI later across each gate edge. Move
* GATE half a UI away from the bit clock's edges.
.subckt prbs7_gated DIN DPOST GATE VSS rate=2.5 vhigh=1.8 delay=1n
vclk clk VSS pulse(0 1 {delay} 50p 50p {0.5/rate*1e-9} {1e-9/rate})
aclk [clk GATE] [dclk gate_d] clkbridge
a1 d1 dclk NULL NULL q1 NULL dff1
a2 q1 dclk NULL NULL q2 NULL dff0
a3 q2 dclk NULL NULL q3 NULL dff0
a4 q3 dclk NULL NULL q4 NULL dff0
a5 q4 dclk NULL NULL q5 NULL dff0
a6 q5 dclk NULL NULL q6 NULL dff0
a7 q6 dclk NULL NULL q7 NULL dff0
afb [q6 q7] d1 xor
ag1 gate_d dclk NULL NULL g1 NULL dff0
ag2 g1 dclk NULL NULL g2 NULL dff0
adin [q6 g1] din_gated andgate
adpost [q7 g2] dpost_gated andgate
aout [din_gated dpost_gated] [din_ideal dpost_ideal] datadac
rdin din_ideal DIN 100
rdpost dpost_ideal DPOST 100
.model clkbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12)
.model dff0 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model andgate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model datadac dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise=30p t_fall=30p)
.ends prbs7_gated
