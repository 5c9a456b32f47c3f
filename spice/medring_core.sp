* MEDRING CORE
.include predriver.sp
.include vlreg.sp

.subckt medring_core DIN DPOST EQP0 EQP1 EQP2 EQP3 EQN0 EQN1 EQN2 EQN3
+ VLCODE0 VLCODE1 VLCODE2 VLCODE3 VREF BIAS_EN LOOP_EN PRE_EN DRV_EN RING_K VL DVDD VDDH VSS

* TRANSMIT PATH
xpre DIN DPOST DRV_EN EQP0 EQP1 EQP2 EQP3 EQN0 EQN1 EQN2 EQN3
+ GP GPB PC NC GN GNB TP0 TP1 TP2 TP3 TN0 TN1 TN2 TN3 TNB0 TNB1 TNB2 TNB3
+ VDDH DVDD VSS predriver
xout GP GPB PC NC GN GNB RING_K YP XN VDDH DVDD VL VSS outstage
xtap TP0 TP1 TP2 TP3 TNB0 TNB1 TNB2 TNB3 TN0 TN1 TN2 TN3 YP XN DVDD VL VSS ffetap

* VL SUPPLY
xreg VLCODE0 VLCODE1 VLCODE2 VLCODE3 VREF BIAS_EN LOOP_EN VL VBN VREFM DVDD VSS vlreg
xpre_charge PRE_EN LOOP_EN DRV_EN DIN VBN VREFM VL DVDD VSS precharge

* WIRE LOADS
cgp GP DVDD 20f
cgpb GPB DVDD 10f
cpc PC VSS 20f
cnc NC VSS 20f
cgn GN VSS 20f
cgnb GNB VSS 10f
cyp YP VSS 20f
cxn XN VSS 20f
ctp0 TP0 DVDD 5f
ctp1 TP1 DVDD 5f
ctp2 TP2 DVDD 5f
ctp3 TP3 DVDD 5f
cpad RING_K VSS 30f
cvl VL VSS 50f
cvbn VBN VSS 20f
cvrefm VREFM VSS 20f
.ends medring_core
