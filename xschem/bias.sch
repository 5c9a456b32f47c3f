v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=BIAS_EN}
C {opin.sym} -400 40 0 0 {name=p2 lab=VBN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=DVDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIENP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=DVDD}
T {minimum inverter, drives one gate} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MIENN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum inverter, drives one gate} 400 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {unit NMOS of every VBN mirror, 20 uA} 760 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MN2
L=1
W=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {K = 4 against MN1} 1120 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=RS
W=1
L=17.5
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1440 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {sets 20 uA with K = 4, keep current follows 1/(mu R^2)} 1480 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP1
L=1
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 0 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 -30 0 0 {name=l22 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1820 0 0 0 {name=l23 sig_type=std_logic lab=DVDD}
T {1:1 mirror, long for output resistance} 1840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MP2
L=1
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 30 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2140 0 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2180 -30 0 0 {name=l26 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2180 0 0 0 {name=l27 sig_type=std_logic lab=DVDD}
T {1:1 mirror, long for output resistance} 2200 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MSU
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 30 0 0 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 2500 0 0 0 {name=l29 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2540 -30 0 0 {name=l30 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2540 0 0 0 {name=l31 sig_type=std_logic lab=DVDD}
T {weak start-up pull-up, about 2 uA} 2560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MSD
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l32 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 260 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 290 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {turns the start-up off once VBN is up} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=MST
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 230 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 260 0 0 {name=l37 sig_type=std_logic lab=st}
C {lab_pin.sym} 380 290 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 260 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {start-up kick into the PMOS gates} 400 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MSK
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 230 0 0 {name=l40 sig_type=std_logic lab=st}
C {lab_pin.sym} 700 260 0 0 {name=l41 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 290 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 260 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {holds the start-up off in power-down} 760 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 260 0 0 {name=MPU
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 290 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 260 0 0 {name=l45 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 1100 230 0 0 {name=l46 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1100 260 0 0 {name=l47 sig_type=std_logic lab=DVDD}
T {power-down, PMOS gates to DVDD} 1120 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=MND
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 230 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 260 0 0 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1460 290 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 260 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {power-down, NMOS gates to VSS} 1480 305 0 0 0.15 0.15 {}
