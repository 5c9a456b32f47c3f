v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=UH}
C {opin.sym} -400 40 0 0 {name=p2 lab=GP}
C {opin.sym} -400 80 0 0 {name=p3 lab=GPB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -400 160 0 0 {name=p5 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=UH}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDH}
T {first stage, 48 um of gate as in gatedrv_lo, so the two shifters see the same load and GP tracks GN} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN1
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
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=UH}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=DVDD}
T {half of MP1} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP2
L=0.15
W=144
nf=29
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
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VDDH}
T {GPB stage, also drives the PC kick inverter} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2
L=0.15
W=72
nf=14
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
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=DVDD}
T {half of MP2} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP3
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
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=VDDH}
T {GP pull-up, two thirds of the first cut: M1 turns off within a few ps of M4 turning on at every corner} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN3
L=0.15
W=72
nf=14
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
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=DVDD}
T {GP pull-down turns M1 on a few picoseconds before GN turns M4 off} 2160 40 0 0 0.2 0.2 {}
