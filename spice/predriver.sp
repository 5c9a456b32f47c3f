* PRE-DRIVER
* Leaves come from build/xschem. The high domain runs from DVDD to VDDH.
.subckt predriver DIN DPOST DRV_EN EQP0 EQP1 EQP2 EQP3 EQN0 EQN1 EQN2 EQN3
+ GP GPB PC NC GN GNB TP0 TP1 TP2 TP3 TN0 TN1 TN2 TN3 TNB0 TNB1 TNB2 TNB3
+ VDDH DVDD VSS

* INPUT BUFFERS, ENABLE AND TAP DECODE
xin DIN DPOST DRV_EN EQP0 EQP1 EQP2 EQP3 EQN0 EQN1 EQN2 EQN3 U V PDD TPL0 TPL1 TPL2 TPL3
+ TN0 TN1 TN2 TN3 TNB0 TNB1 TNB2 TNB3 DVDD VSS inbuf

* LEVEL SHIFTERS
* xlsn is the same cell between DVDD and VSS, so the GN path carries the level
* shifter's delay over every corner.
xlsp U PDD UH UHB VDDH DVDD DVDD VSS lvlshift
xlsn V PDD VR VRB DVDD VSS DVDD VSS lvlshift
xlst0 TPL0 PDD TP0 TPB0 VDDH DVDD DVDD VSS lvlshift
xlst1 TPL1 PDD TP1 TPB1 VDDH DVDD DVDD VSS lvlshift
xlst2 TPL2 PDD TP2 TPB2 VDDH DVDD DVDD VSS lvlshift
xlst3 TPL3 PDD TP3 TPB3 VDDH DVDD DVDD VSS lvlshift

* GATE DRIVERS AND PULSE GENERATORS
xgh UH GP GPB VDDH DVDD gatedrv_hi
xgl VR GN GNB DVDD VSS gatedrv_lo
xpl UH NC VDDH DVDD pulsegen_lo
xph VR PC DVDD VSS pulsegen_hi

* WIRE LOADS
cu U VSS 5f
cv V VSS 5f
cuh UH DVDD 10f
cvr VR VSS 10f
ctp0 TPL0 VSS 5f
ctp1 TPL1 VSS 5f
ctp2 TPL2 VSS 5f
ctp3 TPL3 VSS 5f
.ends predriver
