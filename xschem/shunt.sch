v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=GATE}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VL}
C {iopin.sym} -400 80 0 0 {name=p3 lab=SRC}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSH
L=0.15
W=200
nf=40
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {at most 12 ohm at ss_cold, wide for the code-1 loop gain} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CVL model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=VL}
C {lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {40 pF on VL, 22 plates of 30 x 30 um} 400 45 0 0 0.15 0.15 {}
