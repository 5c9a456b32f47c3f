* VL REGULATOR
* vlreg_loop brings the op-amp's sense input out as its own pin, so that the
* loop testbench can open the loop there. vlreg ties it to VL.
.subckt vlreg VLCODE0 VLCODE1 VLCODE2 VLCODE3 VREF BIAS_EN LOOP_EN VL VBN VREFM DVDD VSS
xloop VLCODE0 VLCODE1 VLCODE2 VLCODE3 VREF BIAS_EN LOOP_EN VL VL VBN VREFM DVDD VSS vlreg_loop
.ends vlreg

.subckt vlreg_loop VLCODE0 VLCODE1 VLCODE2 VLCODE3 VREF BIAS_EN LOOP_EN VL VSENSE VBN VREFM DVDD VSS
xdac VLCODE0 VLCODE1 VLCODE2 VLCODE3 VREF BIAS_EN dacout VREFM DVDD VSS vldac
xbias BIAS_EN VBN DVDD VSS bias
* The op-amp starts with the bias, so that its clamp holds the shunt gate
* before keep and dummy currents arrive with LOOP_EN at the end of BIAS.
xamp VSENSE dacout VBN BIAS_EN gate DVDD VSS opamp
xshunt gate VL shunt_src VSS shunt

* SHUNT SOURCE STRAP
* Estimated resistance of the metal strap from the shunt's sources to VSS.
* The shunt current is read as v(shunt_src)/0.25.
rstrap shunt_src VSS 0.25

* WIRE LOADS
cgate gate VSS 40f
cdac dacout VSS 15f
cvbn VBN VSS 20f
csense VSENSE VSS 20f
.ends vlreg_loop
