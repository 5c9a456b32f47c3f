v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=GNB}
C {opin.sym} -400 40 0 0 {name=p2 lab=NC}
C {iopin.sym} -400 80 0 0 {name=p3 lab=XN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -400 160 0 0 {name=p5 lab=DVDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {KICK} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPJ
L=0.15
W=384
nf=76
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=J}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=DVDD}
T {kick, rises with GN from the same GNB and charges CN within the edge; high threshold, since it is off and leaking 10 uA at ff_hot in power-down with the standard device} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNJ
L=0.15
W=17
nf=4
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
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=J}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {J return, 17 um, a twenty-third of MPJ: the reverse kick through CN is spread over about 150 ps, which MHN and MCD follow, and J is back near 0 within the UI} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CN model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=J}
C {lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=NC}
T {carry charge, 0.58 pF against about 0.35 pF on NC} 900 40 0 0 0.2 0.2 {}
T {LEVEL AND RESTORE} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MDN
L=0.15
W=10
nf=2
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
C {lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=NC}
C {lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=NC}
C {lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 200 0 0 {name=l14 sig_type=std_logic lab=DVDD}
T {replica diode, a twentieth of M3, in the deep n-well p-well on DVDD} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MHN
L=0.15
W=16
nf=3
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
C {lab_pin.sym} 440 170 0 0 {name=l15 sig_type=std_logic lab=NC}
C {lab_pin.sym} 400 200 0 0 {name=l16 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 440 230 0 0 {name=l17 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 200 0 0 {name=l18 sig_type=std_logic lab=DVDD}
T {hold, always on: returns NC to DVDD after the edge, NMOS like M3 and M4} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MCD
L=0.15
W=128
nf=26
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
C {lab_pin.sym} 860 170 0 0 {name=l19 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 820 200 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 230 0 0 {name=l21 sig_type=std_logic lab=NC}
C {lab_pin.sym} 860 200 0 0 {name=l22 sig_type=std_logic lab=DVDD}
T {one-way clamp, gate one threshold above DVDD: takes the reverse kick below DVDD; 128 um, since its overdrive is only the dip of NC below DVDD, and at 64 um it gave half the current of MHN at the deepest point} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MB1N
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
C {lab_pin.sym} 1280 170 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 200 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 230 0 0 {name=l25 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1280 200 0 0 {name=l26 sig_type=std_logic lab=DVDD}
T {clamp bias diode, vbn = DVDD + Vtn at a microampere} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MB2N
L=8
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
C {lab_pin.sym} 1700 170 0 0 {name=l27 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1660 200 0 0 {name=l28 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1700 230 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 200 0 0 {name=l30 sig_type=std_logic lab=VDDH}
T {long channel, about 2 uA from VDDH at ff_hot for the clamp bias, which also flows in power-down} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 200 0 0 {name=MVN
L=0.15
W=48
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 0 {name=l31 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2080 200 0 0 {name=l32 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2120 230 0 0 {name=l33 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 200 0 0 {name=l34 sig_type=std_logic lab=VDDH}
T {ends the carry from XN: high-threshold PMOS pulls NC down once NC - XN passes about 1.3 V} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 200 0 0 {name=CVBN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 230 0 0 {name=l36 sig_type=std_logic lab=DVDD}
T {clamp bias reservoir, 0.8 pF (20 x 20 um, 400 um2) against about 80 fF of MCD gate: vbn held within 30 mV while the reverse kick pulls NC below DVDD} 2580 240 0 0 0.2 0.2 {}
