* MEDRING CORE
.include predriver.sp
.include vlreg.sp

.subckt medring_core DIN DPOST EQP0 EQP1 EQP2 EQP3 EQN0 EQN1 EQN2 EQN3
+ VLCODE0 VLCODE1 VLCODE2 VLCODE3 VREF BIAS_EN LOOP_EN PRE_EN DRV_EN RING_K VL DVDD VDDH VSS

* TRANSMIT PATH
xpre DIN DPOST DRV_EN GP GPB PC NC GN GNB TP TN TNB YP XN VDDH DVDD VSS predriver
xout GP GPB PC NC GN GNB RING_K YP XN VDDH DVDD VL VSS outstage
xtap TP TN TNB EQP0 EQP1 EQP2 EQP3 EQN0 EQN1 EQN2 EQN3 VBN YP XN VDDH DVDD VL VSS ffetap

* VL SUPPLY
xreg VLCODE0 VLCODE1 VLCODE2 VLCODE3 VREF BIAS_EN LOOP_EN VL VBN VREFM DVDD VSS vlreg
xpre_charge PRE_EN LOOP_EN DRV_EN DIN VBN VREFM VL DVDD VSS precharge

* WIRE LOADS
* Routes between blocks, estimated until the core is drawn. The drawn blocks
* bring their own wiring, and the output stage its well capacitance on YP and
* XN, from extraction, so YP and XN carry no estimate here.
cgp GP DVDD 20f
cgpb GPB DVDD 10f
cpc PC VSS 20f
cnc NC VSS 20f
cgn GN VSS 20f
cgnb GNB VSS 10f
ctp TP DVDD 5f
ctn TN VSS 5f
ctnb TNB VSS 5f
cpad RING_K VSS 30f
cvl VL VSS 50f
cvbn VBN VSS 20f
cvrefm VREFM VSS 20f
.ends medring_core
