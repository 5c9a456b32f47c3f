v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PD}
C {opin.sym} -400 40 0 0 {name=p2 lab=PDH}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDDH}
C {iopin.sym} -400 120 0 0 {name=p4 lab=DVDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=DVDD}
T {PD complement for the right side} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNB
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
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {half of MPB} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN1L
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=al}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {pull-down, ten times MP1R through two cascodes} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2L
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=al}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {cascode, al stays below DVDD - Vtn} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP2L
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
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=cl}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=cl}
T {cascode in its own n-well, wide so cl stops near DVDD + |Vtp|} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP1L
L=1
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
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=cr}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=cl}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VDDH}
T {long cross-coupled pull-up, loses to the pull-down at ss_cold} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1R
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=ar}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {right pull-down, as MN1L} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MN2R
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 170 0 0 {name=l29 sig_type=std_logic lab=br}
C {lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 230 0 0 {name=l31 sig_type=std_logic lab=ar}
C {lab_pin.sym} 440 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {right cascode, as MN2L} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MP2R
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
C {lab_pin.sym} 860 170 0 0 {name=l33 sig_type=std_logic lab=cr}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 860 230 0 0 {name=l35 sig_type=std_logic lab=br}
C {lab_pin.sym} 860 200 0 0 {name=l36 sig_type=std_logic lab=cr}
T {right cascode, as MP2L} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MP1R
L=1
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
C {lab_pin.sym} 1280 170 0 0 {name=l37 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1240 200 0 0 {name=l38 sig_type=std_logic lab=cl}
C {lab_pin.sym} 1280 230 0 0 {name=l39 sig_type=std_logic lab=cr}
C {lab_pin.sym} 1280 200 0 0 {name=l40 sig_type=std_logic lab=VDDH}
T {right pull-up, as MP1L} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MPO1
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
C {lab_pin.sym} 1700 170 0 0 {name=l41 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1660 200 0 0 {name=l42 sig_type=std_logic lab=cr}
C {lab_pin.sym} 1700 230 0 0 {name=l43 sig_type=std_logic lab=pdhb}
C {lab_pin.sym} 1700 200 0 0 {name=l44 sig_type=std_logic lab=VDDH}
T {five times MNO1, so cr at DVDD + |Vtp| reads low} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MNO1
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
C {lab_pin.sym} 2120 170 0 0 {name=l45 sig_type=std_logic lab=pdhb}
C {lab_pin.sym} 2080 200 0 0 {name=l46 sig_type=std_logic lab=cr}
C {lab_pin.sym} 2120 230 0 0 {name=l47 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 200 0 0 {name=l48 sig_type=std_logic lab=DVDD}
T {minimum pull-down in the deep n-well p-well} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPO2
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
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=pdhb}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VDDH}
T {drives the hold gates of five shifters} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MNO2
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
C {lab_pin.sym} 440 370 0 0 {name=l53 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 400 400 0 0 {name=l54 sig_type=std_logic lab=pdhb}
C {lab_pin.sym} 440 430 0 0 {name=l55 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 400 0 0 {name=l56 sig_type=std_logic lab=DVDD}
T {half of MPO2} 480 440 0 0 0.2 0.2 {}
