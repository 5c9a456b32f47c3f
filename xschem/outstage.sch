v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=GP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=GPB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PC}
C {ipin.sym} -400 120 0 0 {name=p4 lab=NC}
C {ipin.sym} -400 160 0 0 {name=p5 lab=GN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=GNB}
C {iopin.sym} -400 240 0 0 {name=p7 lab=RING_K}
C {iopin.sym} -400 280 0 0 {name=p8 lab=YP}
C {iopin.sym} -400 320 0 0 {name=p9 lab=XN}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDDH}
C {iopin.sym} -400 400 0 0 {name=p11 lab=DVDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VL}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=150
nf=30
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=YP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDH}
T {main pull-up, 150 um: with M2 under 60 ohm at ss_cold once the contacts are drawn, and fast enough rising edges for the ss_cold eye} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2
L=0.15
W=325
nf=65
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
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=RING_K}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=PC}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=YP}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=YP}
T {cascode, 2.2 times M1 so the rising edge needs about 1.1 V of carry} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
L=0.15
W=190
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
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=RING_K}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=NC}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=XN}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=XN}
T {cascode in a deep-n-well p-well on XN, 190 um: the pull-down half under 60 ohm at code 15 and ss_cold} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4
L=0.15
W=240
nf=48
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
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VL}
T {main pull-down in a deep-n-well p-well on VL, no body effect, 240 um: at code 15 and ss_cold it keeps 0.35 V of overdrive} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MKP
L=0.15
W=26
nf=5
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
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=DVDD}
T {YP keeper and landing, shares GP with M1 so the two hand over together} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MKN
L=0.15
W=32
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
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=DVDD}
T {XN keeper and landing, shares GN with M4} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CFP model=cap_mim_m3_1 W=12.8 L=12.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=YP}
T {cancels the feed-through of GP and of the PC kick into YP, 330 fF, scaled with M1 and M2} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 200 0 0 {name=CFN model=cap_mim_m3_1 W=10.2 L=10.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l27 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 420 230 0 0 {name=l28 sig_type=std_logic lab=XN}
T {cancels the feed-through of GN and of the NC kick into XN, 210 fF, scaled with M3 and M4} 480 240 0 0 0.2 0.2 {}
