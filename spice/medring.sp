.include medring_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt medring CLK RST_N EN DIN DPOST EQP0 EQP1 EQP2 EQP3 EQN0 EQN1 EQN2 EQN3
+ VLCODE0 VLCODE1 VLCODE2 VLCODE3 VREF READY RING_K DVDD VDDH VSS

* ANALOG CORE
xcore DIN DPOST EQP0 EQP1 EQP2 EQP3 EQN0 EQN1 EQN2 EQN3 VLCODE0 VLCODE1 VLCODE2 VLCODE3
+ VREF BIAS_EN LOOP_EN PRE_EN DRV_EN RING_K VL DVDD VDDH VSS medring_core

* CLOCK GATE
xclock_gate CLK gate_enable VSS VSS DVDD DVDD gated_clock sky130_fd_sc_hd__and2_1

* SEQUENCER
* The clocked core runs in Verilator through d_cosim and draws no current, so
* its own flops add no leakage or clock power to any bench.
abridge_in [gated_clock RST_N EN] [clock_d reset_d enable_d] seq_input
aseq [clock_d reset_d enable_d] [gate_d bias_d loop_d pre_d drive_d ready_d] seq_core
abridge_out [gate_d bias_d loop_d pre_d drive_d ready_d]
+ [gate_bridge bias_bridge loop_bridge pre_bridge drive_bridge ready_bridge] seq_output

* Each bridge output reaches its net through 1 kohm, below the output resistance
* of a dfrtp_1. Driven straight from dac_bridge, these nets stopped the transient
* with "Timestep too small" at a bridge ramp in every clock phase tried.
rgate_out gate_bridge gate_enable 1k
rbias_out bias_bridge bias_q 1k
rloop_out loop_bridge loop_q 1k
rpre_out pre_bridge pre_q 1k
rdrive_out drive_bridge drive_q 1k
rready_out ready_bridge ready_q 1k

* OUTPUT BUFFERS
xbias_buffer bias_q VSS VSS DVDD DVDD BIAS_EN sky130_fd_sc_hd__buf_2
xloop_buffer loop_q VSS VSS DVDD DVDD LOOP_EN sky130_fd_sc_hd__buf_2
xpre_buffer pre_q VSS VSS DVDD DVDD PRE_EN sky130_fd_sc_hd__buf_2
xdrive_buffer drive_q VSS VSS DVDD DVDD DRV_EN sky130_fd_sc_hd__buf_2
xready_buffer ready_q VSS VSS DVDD DVDD READY sky130_fd_sc_hd__buf_2

* WIRE LOADS
* The bridges give CLK, EN and RST_N no load of their own, so the pins of the
* flops are added here with the route.
cclock_wire CLK VSS 10f
cenable_wire EN VSS 8f
creset_wire RST_N VSS 30f           $ 13 reset pins
cgated_clock gated_clock VSS 25f   $ 13 clock pins and 40 um of route
cgate_wire gate_enable VSS 5f
cbias_q bias_q VSS 5f
cloop_q loop_q VSS 5f
cpre_q pre_q VSS 5f
cdrive_q drive_q VSS 5f
cready_q ready_q VSS 5f
cbias_wire BIAS_EN VSS 20f
cloop_wire LOOP_EN VSS 20f
cpre_wire PRE_EN VSS 20f
cdrive_wire DRV_EN VSS 30f         $ runs to the pre-driver, the clamps and the tap
cready_wire READY VSS 10f

* BRIDGE TIMING
* The delay of d_cosim stands for the clock-to-output of a dfrtp_1 into its
* own wire at typical, and applies also to the combinational gate enable.
.model seq_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model seq_core d_cosim(simulation="$ROOT/build/cosim/medring_seq_cosim.so" delay=350p)
.model seq_output dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=80p t_fall=80p)

.ends medring
