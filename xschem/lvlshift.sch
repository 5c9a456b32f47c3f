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
T {drives the coupling capacitor and I2} 60 40 0 0 0.2 0.2 {}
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
T {drives the coupling capacitor and I2} 480 40 0 0 0.2 0.2 {}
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
T {drives the coupling capacitor} 900 40 0 0 0.2 0.2 {}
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
T {drives the coupling capacitor} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CA model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1680 30 0 0 {name=l18 sig_type=std_logic lab=H}
T {coupling capacitor, about 4x the latch node} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CB model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 sig_type=std_logic lab=AB}
C {lab_pin.sym} 2100 30 0 0 {name=l20 sig_type=std_logic lab=HB}
T {coupling capacitor, about 4x the latch node} 2160 40 0 0 0.2 0.2 {}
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
T {weak latch, flipped by the coupling} 60 240 0 0 0.2 0.2 {}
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
T {weak latch} 480 240 0 0 0.2 0.2 {}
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
T {weak latch} 900 240 0 0 0.2 0.2 {}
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
T {weak latch} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MNS1
L=0.5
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
C {lab_pin.sym} 1700 170 0 0 {name=l37 sig_type=std_logic lab=H}
C {lab_pin.sym} 1660 200 0 0 {name=l38 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1700 230 0 0 {name=l39 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1700 200 0 0 {name=l40 sig_type=std_logic lab=VLO}
T {holds the latch at DC in the low-domain replica, off in the high domain} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MNS2
L=0.5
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
C {lab_pin.sym} 2120 170 0 0 {name=l41 sig_type=std_logic lab=HB}
C {lab_pin.sym} 2080 200 0 0 {name=l42 sig_type=std_logic lab=A2}
C {lab_pin.sym} 2120 230 0 0 {name=l43 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 2120 200 0 0 {name=l44 sig_type=std_logic lab=VLO}
T {holds the latch at DC in the low-domain replica} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPD3
L=0.15
W=2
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
C {lab_pin.sym} 20 430 0 0 {name=l45 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 370 0 0 {name=l47 sig_type=std_logic lab=H}
C {lab_pin.sym} 20 400 0 0 {name=l48 sig_type=std_logic lab=H}
T {power-down hold, cascode in its own n-well, stops at DVDD plus VT} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MND3
L=0.15
W=2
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
C {lab_pin.sym} 440 370 0 0 {name=l49 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 400 0 0 {name=l50 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 430 0 0 {name=l51 sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {power-down hold, cascode} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MND1
L=0.15
W=2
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
C {lab_pin.sym} 860 370 0 0 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 400 0 0 {name=l54 sig_type=std_logic lab=PD}
C {lab_pin.sym} 860 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {power-down hold, pulls H below the latch trip point at DC} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=MPD1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 430 0 0 {name=l57 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1240 400 0 0 {name=l58 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1280 370 0 0 {name=l59 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1280 400 0 0 {name=l60 sig_type=std_logic lab=DVDD}
T {parks n1 at DVDD so MND3 never sees more than DVDD} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MPO1
L=0.15
W=2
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
T {output buffer, light load on H} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNO1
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
C {lab_pin.sym} 2120 370 0 0 {name=l65 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2080 400 0 0 {name=l66 sig_type=std_logic lab=H}
C {lab_pin.sym} 2120 430 0 0 {name=l67 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 2120 400 0 0 {name=l68 sig_type=std_logic lab=VLO}
T {output buffer, light load on H} 2160 440 0 0 0.2 0.2 {}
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
T {output buffer} 60 640 0 0 0.2 0.2 {}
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
T {output buffer} 480 640 0 0 0.2 0.2 {}
