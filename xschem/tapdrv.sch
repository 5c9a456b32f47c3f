v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {opin.sym} -400 80 0 0 {name=p3 lab=YB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VHI}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VLO}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VHI}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VHI}
T {first stage, the shifter's YB sees the load of a gate driver's first stage} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN1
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
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=m1}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VLO}
T {half of MP1} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP2
L=0.15
W=6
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
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=m1}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=m2}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VHI}
T {taper of three} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2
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
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VLO}
T {half of MP2} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP3
L=0.15
W=16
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
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=VHI}
T {drives a 40 um switch gate in about 30 ps} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN3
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
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VLO}
T {half of MP3} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP4
L=0.15
W=16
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
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=VHI}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=YB}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VHI}
T {complement for the N leg's PMOS switch, one stage after Y} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MN4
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
C {lab_pin.sym} 440 170 0 0 {name=l29 sig_type=std_logic lab=YB}
C {lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 230 0 0 {name=l31 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 440 200 0 0 {name=l32 sig_type=std_logic lab=VLO}
T {half of MP4} 480 240 0 0 0.2 0.2 {}
