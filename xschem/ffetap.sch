v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TP0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=TP1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TP2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TP3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TNB0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TNB1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TNB2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TNB3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=TN0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=TN1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=TN2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=TN3}
C {iopin.sym} -400 480 0 0 {name=p13 lab=YP}
C {iopin.sym} -400 520 0 0 {name=p14 lab=XN}
C {iopin.sym} -400 560 0 0 {name=p15 lab=DVDD}
C {iopin.sym} -400 600 0 0 {name=p16 lab=VL}
C {iopin.sym} -400 640 0 0 {name=p17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MP0
L=0.15
W=1.0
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=YP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=DVDD}
T {P leg, weight 1, shunts YP to DVDD} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MN0
L=0.15
W=2.0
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
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=TNB0}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=DVDD}
T {N leg, weight 1, feeds DVDD into XN} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MT0
L=0.15
W=2.0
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
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=VL}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {twin of N leg 0, sinks its current from VL} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MP1
L=0.15
W=2.0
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
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=DVDD}
T {P leg, weight 2, shunts YP to DVDD} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MN1
L=0.15
W=4.0
nf=2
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
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=TNB1}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=DVDD}
T {N leg, weight 2, feeds DVDD into XN} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MT1
L=0.15
W=4.0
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
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {twin of N leg 1, sinks its current from VL} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MP2
L=0.15
W=4.0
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
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=YP}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=DVDD}
T {P leg, weight 4, shunts YP to DVDD} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MN2
L=0.15
W=8.0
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
C {lab_pin.sym} 440 230 0 0 {name=l29 sig_type=std_logic lab=XN}
C {lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=TNB2}
C {lab_pin.sym} 440 170 0 0 {name=l31 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 200 0 0 {name=l32 sig_type=std_logic lab=DVDD}
T {N leg, weight 4, feeds DVDD into XN} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MT2
L=0.15
W=8.0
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
C {lab_pin.sym} 860 170 0 0 {name=l33 sig_type=std_logic lab=VL}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 860 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {twin of N leg 2, sinks its current from VL} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MP3
L=0.15
W=8.0
nf=8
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
C {lab_pin.sym} 1280 170 0 0 {name=l37 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1240 200 0 0 {name=l38 sig_type=std_logic lab=TP3}
C {lab_pin.sym} 1280 230 0 0 {name=l39 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1280 200 0 0 {name=l40 sig_type=std_logic lab=DVDD}
T {P leg, weight 8, shunts YP to DVDD} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MN3
L=0.15
W=16.0
nf=8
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
C {lab_pin.sym} 1700 230 0 0 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1660 200 0 0 {name=l42 sig_type=std_logic lab=TNB3}
C {lab_pin.sym} 1700 170 0 0 {name=l43 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1700 200 0 0 {name=l44 sig_type=std_logic lab=DVDD}
T {N leg, weight 8, feeds DVDD into XN} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MT3
L=0.15
W=16.0
nf=8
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
C {lab_pin.sym} 2120 170 0 0 {name=l45 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2080 200 0 0 {name=l46 sig_type=std_logic lab=TN3}
C {lab_pin.sym} 2120 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {twin of N leg 3, sinks its current from VL} 2160 240 0 0 0.2 0.2 {}
