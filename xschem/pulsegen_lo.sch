v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=UH}
C {opin.sym} -400 40 0 0 {name=p2 lab=NC}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDDH}
C {iopin.sym} -400 120 0 0 {name=p4 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD1
L=0.15
W=0.84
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=d_1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=UH}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDH}
T {carry width} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MND1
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
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=d_1}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=UH}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=DVDD}
T {carry width} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPD2
L=0.15
W=0.84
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
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=d_2}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=d_1}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VDDH}
T {carry width} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MND2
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
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=d_2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=d_1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=DVDD}
T {carry width} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPD3
L=0.15
W=0.84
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
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=d_3}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=d_2}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=VDDH}
T {carry width} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MND3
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
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=d_3}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=d_2}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=DVDD}
T {carry width} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPD4
L=0.15
W=0.84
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
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=d_4}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=d_3}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDDH}
T {carry width} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MND4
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
C {lab_pin.sym} 440 170 0 0 {name=l29 sig_type=std_logic lab=d_4}
C {lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=d_3}
C {lab_pin.sym} 440 230 0 0 {name=l31 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 200 0 0 {name=l32 sig_type=std_logic lab=DVDD}
T {carry width} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MPD5
L=0.15
W=0.84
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
C {lab_pin.sym} 860 230 0 0 {name=l33 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=d_4}
C {lab_pin.sym} 860 170 0 0 {name=l35 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 860 200 0 0 {name=l36 sig_type=std_logic lab=VDDH}
T {carry width} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MND5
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
C {lab_pin.sym} 1280 170 0 0 {name=l37 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1240 200 0 0 {name=l38 sig_type=std_logic lab=d_4}
C {lab_pin.sym} 1280 230 0 0 {name=l39 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1280 200 0 0 {name=l40 sig_type=std_logic lab=DVDD}
T {carry width} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MPDT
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
C {lab_pin.sym} 1700 230 0 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1660 200 0 0 {name=l42 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1700 170 0 0 {name=l43 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1700 200 0 0 {name=l44 sig_type=std_logic lab=VDDH}
T {carry width} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MNDT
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
C {lab_pin.sym} 2120 170 0 0 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2080 200 0 0 {name=l46 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2120 230 0 0 {name=l47 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 200 0 0 {name=l48 sig_type=std_logic lab=DVDD}
T {carry width} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPE1
L=0.15
W=0.84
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
C {lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=e_1}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VDDH}
T {landing width} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MNE1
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
C {lab_pin.sym} 440 370 0 0 {name=l53 sig_type=std_logic lab=e_1}
C {lab_pin.sym} 400 400 0 0 {name=l54 sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 430 0 0 {name=l55 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 400 0 0 {name=l56 sig_type=std_logic lab=DVDD}
T {landing width} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MPE2
L=0.15
W=0.84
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
C {lab_pin.sym} 860 430 0 0 {name=l57 sig_type=std_logic lab=e_2}
C {lab_pin.sym} 820 400 0 0 {name=l58 sig_type=std_logic lab=e_1}
C {lab_pin.sym} 860 370 0 0 {name=l59 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 860 400 0 0 {name=l60 sig_type=std_logic lab=VDDH}
T {landing width} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MNE2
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
C {lab_pin.sym} 1280 370 0 0 {name=l61 sig_type=std_logic lab=e_2}
C {lab_pin.sym} 1240 400 0 0 {name=l62 sig_type=std_logic lab=e_1}
C {lab_pin.sym} 1280 430 0 0 {name=l63 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1280 400 0 0 {name=l64 sig_type=std_logic lab=DVDD}
T {landing width} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MPE3
L=0.15
W=0.84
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
C {lab_pin.sym} 1700 430 0 0 {name=l65 sig_type=std_logic lab=e_3}
C {lab_pin.sym} 1660 400 0 0 {name=l66 sig_type=std_logic lab=e_2}
C {lab_pin.sym} 1700 370 0 0 {name=l67 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1700 400 0 0 {name=l68 sig_type=std_logic lab=VDDH}
T {landing width} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNE3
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
C {lab_pin.sym} 2120 370 0 0 {name=l69 sig_type=std_logic lab=e_3}
C {lab_pin.sym} 2080 400 0 0 {name=l70 sig_type=std_logic lab=e_2}
C {lab_pin.sym} 2120 430 0 0 {name=l71 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 400 0 0 {name=l72 sig_type=std_logic lab=DVDD}
T {landing width} 2160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPE4
L=0.15
W=0.84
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
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=e_4}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=e_3}
C {lab_pin.sym} 20 570 0 0 {name=l75 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VDDH}
T {landing width} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MNE4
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
C {lab_pin.sym} 440 570 0 0 {name=l77 sig_type=std_logic lab=e_4}
C {lab_pin.sym} 400 600 0 0 {name=l78 sig_type=std_logic lab=e_3}
C {lab_pin.sym} 440 630 0 0 {name=l79 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 600 0 0 {name=l80 sig_type=std_logic lab=DVDD}
T {landing width} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MPE5
L=0.15
W=0.84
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
C {lab_pin.sym} 860 630 0 0 {name=l81 sig_type=std_logic lab=e_5}
C {lab_pin.sym} 820 600 0 0 {name=l82 sig_type=std_logic lab=e_4}
C {lab_pin.sym} 860 570 0 0 {name=l83 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 860 600 0 0 {name=l84 sig_type=std_logic lab=VDDH}
T {landing width} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MNE5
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
C {lab_pin.sym} 1280 570 0 0 {name=l85 sig_type=std_logic lab=e_5}
C {lab_pin.sym} 1240 600 0 0 {name=l86 sig_type=std_logic lab=e_4}
C {lab_pin.sym} 1280 630 0 0 {name=l87 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1280 600 0 0 {name=l88 sig_type=std_logic lab=DVDD}
T {landing width} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=MPE6
L=0.15
W=0.84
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
C {lab_pin.sym} 1700 630 0 0 {name=l89 sig_type=std_logic lab=e_6}
C {lab_pin.sym} 1660 600 0 0 {name=l90 sig_type=std_logic lab=e_5}
C {lab_pin.sym} 1700 570 0 0 {name=l91 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1700 600 0 0 {name=l92 sig_type=std_logic lab=VDDH}
T {landing width} 1740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MNE6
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
C {lab_pin.sym} 2120 570 0 0 {name=l93 sig_type=std_logic lab=e_6}
C {lab_pin.sym} 2080 600 0 0 {name=l94 sig_type=std_logic lab=e_5}
C {lab_pin.sym} 2120 630 0 0 {name=l95 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 600 0 0 {name=l96 sig_type=std_logic lab=DVDD}
T {landing width} 2160 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPE7
L=0.15
W=0.84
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
C {lab_pin.sym} 20 830 0 0 {name=l97 sig_type=std_logic lab=d2b}
C {lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=e_6}
C {lab_pin.sym} 20 770 0 0 {name=l99 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=VDDH}
T {landing width} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MNE7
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
C {lab_pin.sym} 440 770 0 0 {name=l101 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 400 800 0 0 {name=l102 sig_type=std_logic lab=e_6}
C {lab_pin.sym} 440 830 0 0 {name=l103 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 800 0 0 {name=l104 sig_type=std_logic lab=DVDD}
T {landing width} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MPCA
L=0.15
W=8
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
C {lab_pin.sym} 860 830 0 0 {name=l105 sig_type=std_logic lab=xc}
C {lab_pin.sym} 820 800 0 0 {name=l106 sig_type=std_logic lab=UH}
C {lab_pin.sym} 860 770 0 0 {name=l107 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 860 800 0 0 {name=l108 sig_type=std_logic lab=VDDH}
T {carry, from the falling edge for one chain delay} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=MPCB
L=0.15
W=8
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
C {lab_pin.sym} 1280 830 0 0 {name=l109 sig_type=std_logic lab=carry}
C {lab_pin.sym} 1240 800 0 0 {name=l110 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1280 770 0 0 {name=l111 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1280 800 0 0 {name=l112 sig_type=std_logic lab=VDDH}
T {carry, from the falling edge for one chain delay} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MNCA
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
C {lab_pin.sym} 1700 770 0 0 {name=l113 sig_type=std_logic lab=carry}
C {lab_pin.sym} 1660 800 0 0 {name=l114 sig_type=std_logic lab=UH}
C {lab_pin.sym} 1700 830 0 0 {name=l115 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1700 800 0 0 {name=l116 sig_type=std_logic lab=DVDD}
T {carry, from the falling edge for one chain delay} 1740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNCB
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
C {lab_pin.sym} 2120 770 0 0 {name=l117 sig_type=std_logic lab=carry}
C {lab_pin.sym} 2080 800 0 0 {name=l118 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2120 830 0 0 {name=l119 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 800 0 0 {name=l120 sig_type=std_logic lab=DVDD}
T {carry, from the falling edge for one chain delay} 2160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPC2
L=0.15
W=12
nf=3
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
C {lab_pin.sym} 20 1030 0 0 {name=l121 sig_type=std_logic lab=carry_b}
C {lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=carry}
C {lab_pin.sym} 20 970 0 0 {name=l123 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=VDDH}
T {drives the carry pull-up and the hold} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MNC2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 970 0 0 {name=l125 sig_type=std_logic lab=carry_b}
C {lab_pin.sym} 400 1000 0 0 {name=l126 sig_type=std_logic lab=carry}
C {lab_pin.sym} 440 1030 0 0 {name=l127 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 1000 0 0 {name=l128 sig_type=std_logic lab=DVDD}
T {drives the carry pull-up and the hold} 480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MPLA
L=0.15
W=4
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
C {lab_pin.sym} 860 1030 0 0 {name=l129 sig_type=std_logic lab=land_b}
C {lab_pin.sym} 820 1000 0 0 {name=l130 sig_type=std_logic lab=d1}
C {lab_pin.sym} 860 970 0 0 {name=l131 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 860 1000 0 0 {name=l132 sig_type=std_logic lab=VDDH}
T {landing, after the carry time} 900 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1000 0 0 {name=MPLB
L=0.15
W=4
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
C {lab_pin.sym} 1280 1030 0 0 {name=l133 sig_type=std_logic lab=land_b}
C {lab_pin.sym} 1240 1000 0 0 {name=l134 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 1280 970 0 0 {name=l135 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1280 1000 0 0 {name=l136 sig_type=std_logic lab=VDDH}
T {landing, after the carry time} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1000 0 0 {name=MNLA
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
C {lab_pin.sym} 1700 970 0 0 {name=l137 sig_type=std_logic lab=land_b}
C {lab_pin.sym} 1660 1000 0 0 {name=l138 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1700 1030 0 0 {name=l139 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1700 1000 0 0 {name=l140 sig_type=std_logic lab=DVDD}
T {landing, after the carry time} 1740 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MNLB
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
C {lab_pin.sym} 2120 970 0 0 {name=l141 sig_type=std_logic lab=xl}
C {lab_pin.sym} 2080 1000 0 0 {name=l142 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 2120 1030 0 0 {name=l143 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 1000 0 0 {name=l144 sig_type=std_logic lab=DVDD}
T {landing, after the carry time} 2160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPC
L=0.15
W=12
nf=3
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
C {lab_pin.sym} 20 1230 0 0 {name=l145 sig_type=std_logic lab=NC}
C {lab_pin.sym} -20 1200 0 0 {name=l146 sig_type=std_logic lab=carry_b}
C {lab_pin.sym} 20 1170 0 0 {name=l147 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 1200 0 0 {name=l148 sig_type=std_logic lab=VDDH}
T {carry pull-up, sets the replica current density of M3} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MPLD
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
C {lab_pin.sym} 440 1230 0 0 {name=l149 sig_type=std_logic lab=NC}
C {lab_pin.sym} 400 1200 0 0 {name=l150 sig_type=std_logic lab=land_b}
C {lab_pin.sym} 440 1170 0 0 {name=l151 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 440 1200 0 0 {name=l152 sig_type=std_logic lab=VDDH}
T {landing pull-up, low current density} 480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MD
L=0.15
W=8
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
C {lab_pin.sym} 860 1170 0 0 {name=l153 sig_type=std_logic lab=NC}
C {lab_pin.sym} 820 1200 0 0 {name=l154 sig_type=std_logic lab=NC}
C {lab_pin.sym} 860 1230 0 0 {name=l155 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 860 1200 0 0 {name=l156 sig_type=std_logic lab=DVDD}
T {diode-connected replica of M3, sets NC one VGS above DVDD} 900 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MH1
L=0.15
W=8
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
C {lab_pin.sym} 1280 1170 0 0 {name=l157 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1240 1200 0 0 {name=l158 sig_type=std_logic lab=carry_b}
C {lab_pin.sym} 1280 1230 0 0 {name=l159 sig_type=std_logic lab=h}
C {lab_pin.sym} 1280 1200 0 0 {name=l160 sig_type=std_logic lab=DVDD}
T {returns NC to DVDD} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=MH2
L=0.15
W=8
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
C {lab_pin.sym} 1700 1170 0 0 {name=l161 sig_type=std_logic lab=h}
C {lab_pin.sym} 1660 1200 0 0 {name=l162 sig_type=std_logic lab=land_b}
C {lab_pin.sym} 1700 1230 0 0 {name=l163 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1700 1200 0 0 {name=l164 sig_type=std_logic lab=DVDD}
T {returns NC to DVDD} 1740 1240 0 0 0.2 0.2 {}
