v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PRE_EN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=LOOP_EN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=DRV_EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=DIN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VREFM}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VL}
C {iopin.sym} -400 280 0 0 {name=p8 lab=DVDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR1
L=1
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=nr}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {2.5 VBN units, 50 uA reference} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MR2
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=LOOP_EN}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {enable switch} 400 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPD
L=0.25
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 740 -30 0 0 {name=l11 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=DVDD}
T {PMOS unit, 50 uA} 760 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MPU
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=LOOP_EN}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=DVDD}
T {power-down, PMOS gates to DVDD} 1120 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MK
L=0.25
W=18
nf=9
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1460 -30 0 0 {name=l19 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=DVDD}
T {keep, 9 units, 0.4 mA} 1480 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MDM
L=0.25
W=52
nf=26
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=DVDD}
T {dummy, 26 units, 1.0 mA} 1840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MDS
L=0.15
W=26
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 30 0 0 {name=l25 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2140 0 0 0 {name=l26 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2180 -30 0 0 {name=l27 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2180 0 0 0 {name=l28 sig_type=std_logic lab=DVDD}
T {dummy switch, small drop at 1 mA} 2200 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MF
L=0.25
W=108
nf=54
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 30 0 0 {name=l29 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2500 0 0 0 {name=l30 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 2540 -30 0 0 {name=l31 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2540 0 0 0 {name=l32 sig_type=std_logic lab=DVDD}
T {fast, 54 units, 1.5 mA at ss} 2560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MFS
L=0.15
W=54
nf=9
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=VL}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=nf}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=DVDD}
T {fast switch, small drop at 3 mA} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=MCT
L=0.25
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 290 0 0 {name=l37 sig_type=std_logic lab=ct}
C {lab_pin.sym} 340 260 0 0 {name=l38 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 380 230 0 0 {name=l39 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 380 260 0 0 {name=l40 sig_type=std_logic lab=DVDD}
T {comparator tail, 50 uA} 400 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 260 0 0 {name=MC1
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 290 0 0 {name=l41 sig_type=std_logic lab=ca}
C {lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=VREFM}
C {lab_pin.sym} 740 230 0 0 {name=l43 sig_type=std_logic lab=ct}
C {lab_pin.sym} 740 260 0 0 {name=l44 sig_type=std_logic lab=DVDD}
T {comparator pair, lvt for inputs near VSS} 760 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 260 0 0 {name=MC2
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1100 290 0 0 {name=l45 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1060 260 0 0 {name=l46 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1100 230 0 0 {name=l47 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1100 260 0 0 {name=l48 sig_type=std_logic lab=DVDD}
T {comparator pair, lvt for inputs near VSS} 1120 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=MC3
L=0.25
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 230 0 0 {name=l49 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1420 260 0 0 {name=l50 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1460 290 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 260 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {comparator mirror, short for speed} 1480 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MC4
L=0.25
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 230 0 0 {name=l53 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1780 260 0 0 {name=l54 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1820 290 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 260 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {comparator mirror, short for speed} 1840 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 260 0 0 {name=MIC1P
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 290 0 0 {name=l57 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 2140 260 0 0 {name=l58 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2180 230 0 0 {name=l59 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2180 260 0 0 {name=l60 sig_type=std_logic lab=DVDD}
T {minimum inverter, drives one gate} 2200 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 260 0 0 {name=MIC1N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 230 0 0 {name=l61 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 2500 260 0 0 {name=l62 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2540 290 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 260 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {minimum inverter, drives one gate} 2560 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MIC2P
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 0 {name=l65 sig_type=std_logic lab=below}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 20 490 0 0 {name=l67 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 520 0 0 {name=l68 sig_type=std_logic lab=DVDD}
T {minimum inverter, drives one gate} 40 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=MIC2N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 490 0 0 {name=l69 sig_type=std_logic lab=below}
C {lab_pin.sym} 340 520 0 0 {name=l70 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 380 550 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 520 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {minimum inverter, drives one gate} 400 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=MNFPA
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 550 0 0 {name=l73 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 700 520 0 0 {name=l74 sig_type=std_logic lab=PRE_EN}
C {lab_pin.sym} 740 490 0 0 {name=l75 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 520 0 0 {name=l76 sig_type=std_logic lab=DVDD}
T {drives the fast switch gate} 760 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 520 0 0 {name=MNFPB
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 550 0 0 {name=l77 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1060 520 0 0 {name=l78 sig_type=std_logic lab=below}
C {lab_pin.sym} 1100 490 0 0 {name=l79 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1100 520 0 0 {name=l80 sig_type=std_logic lab=DVDD}
T {drives the fast switch gate} 1120 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=MNFNA
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 490 0 0 {name=l81 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1420 520 0 0 {name=l82 sig_type=std_logic lab=PRE_EN}
C {lab_pin.sym} 1460 550 0 0 {name=l83 sig_type=std_logic lab=nf_x}
C {lab_pin.sym} 1460 520 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {drives the fast switch gate} 1480 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MNFNB
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 490 0 0 {name=l85 sig_type=std_logic lab=nf_x}
C {lab_pin.sym} 1780 520 0 0 {name=l86 sig_type=std_logic lab=below}
C {lab_pin.sym} 1820 550 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 520 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {drives the fast switch gate} 1840 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 520 0 0 {name=MNSAPA
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 550 0 0 {name=l89 sig_type=std_logic lab=san}
C {lab_pin.sym} 2140 520 0 0 {name=l90 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 2180 490 0 0 {name=l91 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2180 520 0 0 {name=l92 sig_type=std_logic lab=DVDD}
T {minimum NAND, the only gate on DIN, idle while DRV_EN is low} 2200 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 520 0 0 {name=MNSAPB
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 550 0 0 {name=l93 sig_type=std_logic lab=san}
C {lab_pin.sym} 2500 520 0 0 {name=l94 sig_type=std_logic lab=DRV_EN}
C {lab_pin.sym} 2540 490 0 0 {name=l95 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2540 520 0 0 {name=l96 sig_type=std_logic lab=DVDD}
T {minimum NAND, the only gate on DIN, idle while DRV_EN is low} 2560 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNSANA
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 0 {name=l97 sig_type=std_logic lab=san}
C {lab_pin.sym} -20 780 0 0 {name=l98 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 20 810 0 0 {name=l99 sig_type=std_logic lab=nsa_x}
C {lab_pin.sym} 20 780 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {minimum NAND, the only gate on DIN, idle while DRV_EN is low} 40 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=MNSANB
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 750 0 0 {name=l101 sig_type=std_logic lab=nsa_x}
C {lab_pin.sym} 340 780 0 0 {name=l102 sig_type=std_logic lab=DRV_EN}
C {lab_pin.sym} 380 810 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 780 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {minimum NAND, the only gate on DIN, idle while DRV_EN is low} 400 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 780 0 0 {name=MNQAPA
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 810 0 0 {name=l105 sig_type=std_logic lab=qa}
C {lab_pin.sym} 700 780 0 0 {name=l106 sig_type=std_logic lab=san}
C {lab_pin.sym} 740 750 0 0 {name=l107 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 780 0 0 {name=l108 sig_type=std_logic lab=DVDD}
T {minimum NAND, drives one gate} 760 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 780 0 0 {name=MNQAPB
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 810 0 0 {name=l109 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1060 780 0 0 {name=l110 sig_type=std_logic lab=qab}
C {lab_pin.sym} 1100 750 0 0 {name=l111 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1100 780 0 0 {name=l112 sig_type=std_logic lab=DVDD}
T {minimum NAND, drives one gate} 1120 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 780 0 0 {name=MNQANA
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 750 0 0 {name=l113 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1420 780 0 0 {name=l114 sig_type=std_logic lab=san}
C {lab_pin.sym} 1460 810 0 0 {name=l115 sig_type=std_logic lab=nqa_x}
C {lab_pin.sym} 1460 780 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {minimum NAND, drives one gate} 1480 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MNQANB
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 750 0 0 {name=l117 sig_type=std_logic lab=nqa_x}
C {lab_pin.sym} 1780 780 0 0 {name=l118 sig_type=std_logic lab=qab}
C {lab_pin.sym} 1820 810 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 780 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {minimum NAND, drives one gate} 1840 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 780 0 0 {name=MNQABPA
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 810 0 0 {name=l121 sig_type=std_logic lab=qab}
C {lab_pin.sym} 2140 780 0 0 {name=l122 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2180 750 0 0 {name=l123 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2180 780 0 0 {name=l124 sig_type=std_logic lab=DVDD}
T {minimum NAND, drives one gate} 2200 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 780 0 0 {name=MNQABPB
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 810 0 0 {name=l125 sig_type=std_logic lab=qab}
C {lab_pin.sym} 2500 780 0 0 {name=l126 sig_type=std_logic lab=DRV_EN}
C {lab_pin.sym} 2540 750 0 0 {name=l127 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2540 780 0 0 {name=l128 sig_type=std_logic lab=DVDD}
T {minimum NAND, drives one gate} 2560 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNQABNA
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 0 {name=l129 sig_type=std_logic lab=qab}
C {lab_pin.sym} -20 1040 0 0 {name=l130 sig_type=std_logic lab=qa}
C {lab_pin.sym} 20 1070 0 0 {name=l131 sig_type=std_logic lab=nqab_x}
C {lab_pin.sym} 20 1040 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {minimum NAND, drives one gate} 40 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=MNQABNB
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1010 0 0 {name=l133 sig_type=std_logic lab=nqab_x}
C {lab_pin.sym} 340 1040 0 0 {name=l134 sig_type=std_logic lab=DRV_EN}
C {lab_pin.sym} 380 1070 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1040 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {minimum NAND, drives one gate} 400 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=MNSBPA
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1070 0 0 {name=l137 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 700 1040 0 0 {name=l138 sig_type=std_logic lab=san}
C {lab_pin.sym} 740 1010 0 0 {name=l139 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 1040 0 0 {name=l140 sig_type=std_logic lab=DVDD}
T {minimum NAND, drives one gate} 760 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1040 0 0 {name=MNSBPB
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 1070 0 0 {name=l141 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 1060 1040 0 0 {name=l142 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1100 1010 0 0 {name=l143 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1100 1040 0 0 {name=l144 sig_type=std_logic lab=DVDD}
T {minimum NAND, drives one gate} 1120 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1040 0 0 {name=MNSBNA
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 1010 0 0 {name=l145 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 1420 1040 0 0 {name=l146 sig_type=std_logic lab=san}
C {lab_pin.sym} 1460 1070 0 0 {name=l147 sig_type=std_logic lab=nsb_x}
C {lab_pin.sym} 1460 1040 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {minimum NAND, drives one gate} 1480 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MNSBNB
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1010 0 0 {name=l149 sig_type=std_logic lab=nsb_x}
C {lab_pin.sym} 1780 1040 0 0 {name=l150 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1820 1070 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1040 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {minimum NAND, drives one gate} 1840 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1040 0 0 {name=MNQBPA
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 1070 0 0 {name=l153 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2140 1040 0 0 {name=l154 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 2180 1010 0 0 {name=l155 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2180 1040 0 0 {name=l156 sig_type=std_logic lab=DVDD}
T {minimum NAND, drives one gate} 2200 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1040 0 0 {name=MNQBPB
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 1070 0 0 {name=l157 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2500 1040 0 0 {name=l158 sig_type=std_logic lab=qbb}
C {lab_pin.sym} 2540 1010 0 0 {name=l159 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2540 1040 0 0 {name=l160 sig_type=std_logic lab=DVDD}
T {minimum NAND, drives one gate} 2560 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNQBNA
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 0 {name=l161 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1300 0 0 {name=l162 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 20 1330 0 0 {name=l163 sig_type=std_logic lab=nqb_x}
C {lab_pin.sym} 20 1300 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {minimum NAND, drives one gate} 40 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=MNQBNB
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1270 0 0 {name=l165 sig_type=std_logic lab=nqb_x}
C {lab_pin.sym} 340 1300 0 0 {name=l166 sig_type=std_logic lab=qbb}
C {lab_pin.sym} 380 1330 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1300 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {minimum NAND, drives one gate} 400 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MNQBBPA
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1330 0 0 {name=l169 sig_type=std_logic lab=qbb}
C {lab_pin.sym} 700 1300 0 0 {name=l170 sig_type=std_logic lab=qb}
C {lab_pin.sym} 740 1270 0 0 {name=l171 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 1300 0 0 {name=l172 sig_type=std_logic lab=DVDD}
T {minimum NAND, drives one gate} 760 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1300 0 0 {name=MNQBBPB
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 1330 0 0 {name=l173 sig_type=std_logic lab=qbb}
C {lab_pin.sym} 1060 1300 0 0 {name=l174 sig_type=std_logic lab=DRV_EN}
C {lab_pin.sym} 1100 1270 0 0 {name=l175 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1100 1300 0 0 {name=l176 sig_type=std_logic lab=DVDD}
T {minimum NAND, drives one gate} 1120 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=MNQBBNA
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 1270 0 0 {name=l177 sig_type=std_logic lab=qbb}
C {lab_pin.sym} 1420 1300 0 0 {name=l178 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1460 1330 0 0 {name=l179 sig_type=std_logic lab=nqbb_x}
C {lab_pin.sym} 1460 1300 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {minimum NAND, drives one gate} 1480 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MNQBBNB
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1270 0 0 {name=l181 sig_type=std_logic lab=nqbb_x}
C {lab_pin.sym} 1780 1300 0 0 {name=l182 sig_type=std_logic lab=DRV_EN}
C {lab_pin.sym} 1820 1330 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1300 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {minimum NAND, drives one gate} 1840 1345 0 0 0.15 0.15 {}
