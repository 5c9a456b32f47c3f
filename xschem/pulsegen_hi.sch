v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=GPB}
C {opin.sym} -400 40 0 0 {name=p2 lab=PC}
C {iopin.sym} -400 80 0 0 {name=p3 lab=YP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -400 160 0 0 {name=p5 lab=DVDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PDD}
T {KICK} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPK
L=0.15
W=106
nf=21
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=K}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDH}
T {K return, about half of MNK, so the reverse kick is spread over the falling edge; high threshold, since it is off and leaking in power-down} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNK
L=0.15
W=192
nf=38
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
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=K}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=DVDD}
T {kick, falls with GP from the same GPB; twice GP's pull-down so the carry is complete as M1 conducts} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=K}
C {lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=PC}
T {carry charge, 0.8 pF for M2 of 325 um, sized on the drawn output stage, whose gate strips add 21 fF from YP to PC} 900 40 0 0 0.2 0.2 {}
T {LEVEL AND RESTORE} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MD
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=PC}
C {lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=PC}
C {lab_pin.sym} 20 200 0 0 {name=l14 sig_type=std_logic lab=DVDD}
T {replica diode, a tenth of M2: the deepest carry is M2's VGS at the edge current density} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MH
L=0.15
W=45
nf=9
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
C {lab_pin.sym} 440 170 0 0 {name=l15 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 400 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 230 0 0 {name=l17 sig_type=std_logic lab=PC}
C {lab_pin.sym} 440 200 0 0 {name=l18 sig_type=std_logic lab=DVDD}
T {hold, always on: restores PC with about the rising edge's time constant, PMOS like M1 and M2} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MCU
L=0.15
W=64
nf=13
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
C {lab_pin.sym} 860 170 0 0 {name=l19 sig_type=std_logic lab=PC}
C {lab_pin.sym} 820 200 0 0 {name=l20 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 230 0 0 {name=l21 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 860 200 0 0 {name=l22 sig_type=std_logic lab=DVDD}
T {one-way clamp, gate one threshold below DVDD: takes the reverse kick above DVDD, barely on below} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MB1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 170 0 0 {name=l23 sig_type=std_logic lab=bs}
C {lab_pin.sym} 1240 200 0 0 {name=l24 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1280 230 0 0 {name=l25 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1280 200 0 0 {name=l26 sig_type=std_logic lab=DVDD}
T {clamp bias diode, vb = DVDD - |Vtp| at a microampere} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MB2
L=4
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
C {lab_pin.sym} 1700 170 0 0 {name=l27 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1660 200 0 0 {name=l28 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1700 230 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {long channel, a few microamperes for the clamp bias} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MVP
L=0.15
W=12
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
C {lab_pin.sym} 2120 170 0 0 {name=l31 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2080 200 0 0 {name=l32 sig_type=std_logic lab=YP}
C {lab_pin.sym} 2120 230 0 0 {name=l33 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2120 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {ends the carry from YP: lifts PC once YP - PC passes its threshold with body effect} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MBS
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
C {lab_pin.sym} 20 370 0 0 {name=l35 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -20 400 0 0 {name=l36 sig_type=std_logic lab=PDD}
C {lab_pin.sym} 20 430 0 0 {name=l37 sig_type=std_logic lab=bs}
C {lab_pin.sym} 20 400 0 0 {name=l38 sig_type=std_logic lab=DVDD}
T {cuts the clamp bias in power-down, when PC is held by MH alone} 60 440 0 0 0.2 0.2 {}
