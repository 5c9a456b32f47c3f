v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PD}
C {opin.sym} -400 80 0 0 {name=p3 lab=Y}
C {opin.sym} -400 120 0 0 {name=p4 lab=YB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VHI}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VLO}
C {iopin.sym} -400 240 0 0 {name=p7 lab=DVDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI1
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=DVDD}
T {input inverter, drives CB and I2} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNI1
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=AB}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter, half of MPI1} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPI2
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=A2}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=AB}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=DVDD}
T {second inverter, drives CA} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNI2
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {second inverter, half of MPI2} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CA model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1680 30 0 0 {name=l18 sig_type=std_logic lab=H}
T {32 fF, about twice the H node with O1} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CB model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 sig_type=std_logic lab=AB}
C {lab_pin.sym} 2100 30 0 0 {name=l20 sig_type=std_logic lab=HB}
T {32 fF, about twice the HB node} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPL1
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=H}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=HB}
C {lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=VHI}
T {latch pull-up, long so CA can flip it} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MNL1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 170 0 0 {name=l25 sig_type=std_logic lab=H}
C {lab_pin.sym} 400 200 0 0 {name=l26 sig_type=std_logic lab=HB}
C {lab_pin.sym} 440 230 0 0 {name=l27 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 440 200 0 0 {name=l28 sig_type=std_logic lab=VLO}
T {latch pull-down, minimum width} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MPL2
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 230 0 0 {name=l29 sig_type=std_logic lab=HB}
C {lab_pin.sym} 820 200 0 0 {name=l30 sig_type=std_logic lab=H}
C {lab_pin.sym} 860 170 0 0 {name=l31 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 860 200 0 0 {name=l32 sig_type=std_logic lab=VHI}
T {latch pull-up of HB, as MPL1} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MNL2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 170 0 0 {name=l33 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1240 200 0 0 {name=l34 sig_type=std_logic lab=H}
C {lab_pin.sym} 1280 230 0 0 {name=l35 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1280 200 0 0 {name=l36 sig_type=std_logic lab=VLO}
T {latch pull-down of HB, as MNL1} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MPO1
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 430 0 0 {name=l61 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1660 400 0 0 {name=l62 sig_type=std_logic lab=H}
C {lab_pin.sym} 1700 370 0 0 {name=l63 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 1700 400 0 0 {name=l64 sig_type=std_logic lab=VHI}
T {YB output, drives the first driver stage} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNO1
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 370 0 0 {name=l65 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2080 400 0 0 {name=l66 sig_type=std_logic lab=H}
C {lab_pin.sym} 2120 430 0 0 {name=l67 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 2120 400 0 0 {name=l68 sig_type=std_logic lab=VLO}
T {YB output, half of MPO1} 2160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPO2
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l69 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 600 0 0 {name=l70 sig_type=std_logic lab=YB}
C {lab_pin.sym} 20 570 0 0 {name=l71 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 20 600 0 0 {name=l72 sig_type=std_logic lab=VHI}
T {Y output, drives a tap switch gate} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MNO2
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 570 0 0 {name=l73 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 600 0 0 {name=l74 sig_type=std_logic lab=YB}
C {lab_pin.sym} 440 630 0 0 {name=l75 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 440 600 0 0 {name=l76 sig_type=std_logic lab=VLO}
T {Y output, half of MPO2} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=MNH
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 570 0 0 {name=l90 sig_type=std_logic lab=H}
C {lab_pin.sym} 820 600 0 0 {name=l91 sig_type=std_logic lab=PD}
C {lab_pin.sym} 860 630 0 0 {name=l92 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 860 600 0 0 {name=l93 sig_type=std_logic lab=VLO}
T {power-down hold, takes H to VLO; PD is in this latch's own domain} 900 640 0 0 0.2 0.2 {}
