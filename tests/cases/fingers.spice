* three fingers of one PMOS, the middle one turned, and a capacitor
.subckt cell D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X1 S G D B sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 D G S B sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X3 D S sky130_fd_pr__cap_mim_m3_1 l=9 w=9
Cw0 D S 1.5e-15
.ends cell
