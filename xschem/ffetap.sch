v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=TN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TNB}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EQP0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EQP1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=EQP2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=EQP3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=EQN0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=EQN1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=EQN2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=EQN3}
C {ipin.sym} -400 440 0 0 {name=p12 lab=VBN}
C {iopin.sym} -400 480 0 0 {name=p13 lab=YP}
C {iopin.sym} -400 520 0 0 {name=p14 lab=XN}
C {iopin.sym} -400 560 0 0 {name=p15 lab=VDDH}
C {iopin.sym} -400 600 0 0 {name=p16 lab=DVDD}
C {iopin.sym} -400 640 0 0 {name=p17 lab=VL}
C {iopin.sym} -400 680 0 0 {name=p18 lab=VSS}
T {P WEIGHT CURRENT} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MEP0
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EQP0}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {weight 1 select} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MWP0
L=1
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
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {unit sink, half the bias diode, about 9 uA} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MEP1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=ip}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=EQP1}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {weight 2 select} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MWP1
L=1
W=2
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
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {two units} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MEP2
L=0.15
W=1.68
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
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=EQP2}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {weight 4 select} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MWP2
L=1
W=4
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
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {four units} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MEP3
L=0.15
W=3.36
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
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=EQP3}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {weight 8 select} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MWP3
L=1
W=8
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
C {lab_pin.sym} 440 170 0 0 {name=l29 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {eight units} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MCAS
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
C {lab_pin.sym} 860 170 0 0 {name=l33 sig_type=std_logic lab=ipc}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 860 230 0 0 {name=l35 sig_type=std_logic lab=ip}
C {lab_pin.sym} 860 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {cascode, keeps the sinks within DVDD under the VDDH diode} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MPD
L=0.5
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
C {lab_pin.sym} 1280 170 0 0 {name=l37 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1240 200 0 0 {name=l38 sig_type=std_logic lab=ipc}
C {lab_pin.sym} 1280 230 0 0 {name=l39 sig_type=std_logic lab=ipc}
C {lab_pin.sym} 1280 200 0 0 {name=l40 sig_type=std_logic lab=VDDH}
T {diode from VDDH, carries the selected P weight} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MPM
L=0.5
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
C {lab_pin.sym} 1700 170 0 0 {name=l41 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1660 200 0 0 {name=l42 sig_type=std_logic lab=ipc}
C {lab_pin.sym} 1700 230 0 0 {name=l43 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 1700 200 0 0 {name=l44 sig_type=std_logic lab=VDDH}
T {1:1 copy into the DVDD-referred diode} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MND
L=0.5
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
C {lab_pin.sym} 2120 170 0 0 {name=l45 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 2080 200 0 0 {name=l46 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 2120 230 0 0 {name=l47 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 200 0 0 {name=l48 sig_type=std_logic lab=DVDD}
T {diode in the deep n-well p-well, source on DVDD} 2160 240 0 0 0.2 0.2 {}
T {P LEG} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MPO
L=0.5
W=180
nf=36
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
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=pn}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=DVDD}
T {90 times MND, 0.8 mA a unit, 12 mA at EQP = 15} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MPS
L=0.15
W=40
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
C {lab_pin.sym} 440 370 0 0 {name=l53 sig_type=std_logic lab=YP}
C {lab_pin.sym} 400 400 0 0 {name=l54 sig_type=std_logic lab=TP}
C {lab_pin.sym} 440 430 0 0 {name=l55 sig_type=std_logic lab=pn}
C {lab_pin.sym} 440 400 0 0 {name=l56 sig_type=std_logic lab=DVDD}
T {switch on a repeated one, 12 mA at 0.1 V} 480 440 0 0 0.2 0.2 {}
T {N WEIGHT CURRENT} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MEN0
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
C {lab_pin.sym} 20 570 0 0 {name=l57 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} -20 600 0 0 {name=l58 sig_type=std_logic lab=EQN0}
C {lab_pin.sym} 20 630 0 0 {name=l59 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 20 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {weight 1 select} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MWN0
L=1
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
C {lab_pin.sym} 440 570 0 0 {name=l61 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 400 600 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 630 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {unit sink, as MWP0} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=MEN1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 570 0 0 {name=l65 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 820 600 0 0 {name=l66 sig_type=std_logic lab=EQN1}
C {lab_pin.sym} 860 630 0 0 {name=l67 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 860 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {weight 2 select} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MWN1
L=1
W=2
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
C {lab_pin.sym} 1280 570 0 0 {name=l69 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1240 600 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {two units} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MEN2
L=0.15
W=1.68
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
C {lab_pin.sym} 1700 570 0 0 {name=l73 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 1660 600 0 0 {name=l74 sig_type=std_logic lab=EQN2}
C {lab_pin.sym} 1700 630 0 0 {name=l75 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1700 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {weight 4 select} 1740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MWN2
L=1
W=4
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
C {lab_pin.sym} 2120 570 0 0 {name=l77 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 2080 600 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {four units} 2160 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MEN3
L=0.15
W=3.36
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
C {lab_pin.sym} 20 770 0 0 {name=l81 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} -20 800 0 0 {name=l82 sig_type=std_logic lab=EQN3}
C {lab_pin.sym} 20 830 0 0 {name=l83 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 20 800 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {weight 8 select} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MWN3
L=1
W=8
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
C {lab_pin.sym} 440 770 0 0 {name=l85 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 400 800 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 830 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 800 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {eight units} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MNPD
L=0.5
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
C {lab_pin.sym} 860 770 0 0 {name=l89 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 820 800 0 0 {name=l90 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 860 830 0 0 {name=l91 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 860 800 0 0 {name=l92 sig_type=std_logic lab=DVDD}
T {diode carrying the selected N weight, reference of leg and twin} 900 840 0 0 0.2 0.2 {}
T {N LEG AND TWIN} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MNO
L=0.5
W=60
nf=12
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
C {lab_pin.sym} 20 970 0 0 {name=l93 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -20 1000 0 0 {name=l94 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 20 1030 0 0 {name=l95 sig_type=std_logic lab=nn}
C {lab_pin.sym} 20 1000 0 0 {name=l96 sig_type=std_logic lab=DVDD}
T {15 times MNPD, 2 mA at EQN = 15, what M4 sinks at ss_cold, code 15} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=MNS
L=0.15
W=24
nf=6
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
C {lab_pin.sym} 440 970 0 0 {name=l97 sig_type=std_logic lab=nn}
C {lab_pin.sym} 400 1000 0 0 {name=l98 sig_type=std_logic lab=TNB}
C {lab_pin.sym} 440 1030 0 0 {name=l99 sig_type=std_logic lab=XN}
C {lab_pin.sym} 440 1000 0 0 {name=l100 sig_type=std_logic lab=DVDD}
T {PMOS switch on a repeated zero, full gate drive at any code} 480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MTM
L=0.5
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
C {lab_pin.sym} 860 970 0 0 {name=l101 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 820 1000 0 0 {name=l102 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 860 1030 0 0 {name=l103 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 860 1000 0 0 {name=l104 sig_type=std_logic lab=DVDD}
T {1:1 copy of the N reference for the twin} 900 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=MTD
L=0.5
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
C {lab_pin.sym} 1280 970 0 0 {name=l105 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1240 1000 0 0 {name=l106 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1280 1030 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {twin reference diode} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1000 0 0 {name=MTO
L=0.5
W=27
nf=6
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
C {lab_pin.sym} 1700 970 0 0 {name=l109 sig_type=std_logic lab=tw}
C {lab_pin.sym} 1660 1000 0 0 {name=l110 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1700 1030 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1000 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {0.9 of the N leg, so VL never has to source current} 1740 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MTS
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 970 0 0 {name=l113 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2080 1000 0 0 {name=l114 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2120 1030 0 0 {name=l115 sig_type=std_logic lab=tw}
C {lab_pin.sym} 2120 1000 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {twin switch, with the N leg} 2160 1040 0 0 0.2 0.2 {}
