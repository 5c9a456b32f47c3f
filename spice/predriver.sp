* PRE-DRIVER
* Leaves come from build/xschem. The high domain runs from DVDD to VDDH.
.subckt predriver DIN DPOST DRV_EN GP GPB PC NC GN GNB TP TN TNB YP XN VDDH DVDD VSS

* INPUT BUFFERS, ENABLES AND TAP REQUESTS
xin DIN DPOST DRV_EN U V PDD TPL TNL DVDD VSS inbuf

* LEVEL SHIFTERS
* Every shifter is the same cell. The high-domain ones are held by PDH, the
* low-domain ones by PDD, so each hold pulls its latch to that latch's own
* low rail. xlsn and xlsq carry the shifter's delay into the GN and N tap
* paths at every corner.
xpds PDD PDH VDDH DVDD VSS pdshift
xlsp U PDH UH UHB VDDH DVDD DVDD VSS lvlshift
xlsn V PDD VR VRB DVDD VSS DVDD VSS lvlshift
xlst TPL PDH TPH TPHB VDDH DVDD DVDD VSS lvlshift
xlsq TNL PDD TNQ TNQB DVDD VSS DVDD VSS lvlshift

* GATE DRIVERS, TAP DRIVERS AND CARRY
xgh UHB GP GPB VDDH DVDD gatedrv_hi
xgl VRB GN GNB DVDD VSS gatedrv_lo
xtdp TPHB TP TPB VDDH DVDD tapdrv
xtdn TNQB TN TNB DVDD VSS tapdrv
xph GPB PC YP VDDH DVDD VSS PDD pulsegen_hi
xpl GNB NC XN VDDH DVDD VSS pulsegen_lo

* WIRE LOADS
cu U VSS 5f
cv V VSS 5f
cuh UHB DVDD 10f
cvr VRB VSS 10f
ctph TPHB DVDD 5f
ctnq TNQB VSS 5f
.ends predriver
