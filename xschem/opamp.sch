v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=LOOP_EN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=DVDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIENP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=LOOP_EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=DVDD}
T {minimum inverter, drives one gate} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MIENN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=LOOP_EN}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum inverter, drives one gate} 400 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MR1
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=nr}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {one VBN unit, 20 uA reference} 760 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MR2
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=LOOP_EN}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {enable switch, small drop} 1120 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPD
L=0.5
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 1460 -30 0 0 {name=l19 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=DVDD}
T {PMOS unit, 20 uA} 1480 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPU
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=LOOP_EN}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=DVDD}
T {power-down, PMOS gates to DVDD} 1840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MT
L=0.5
W=12
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 30 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2140 0 0 0 {name=l26 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 2180 -30 0 0 {name=l27 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2180 0 0 0 {name=l28 sig_type=std_logic lab=DVDD}
T {tail, 3 units, 60 uA} 2200 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 0 0 0 {name=M1
L=0.75
W=16
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2540 30 0 0 {name=l29 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 2500 0 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2540 -30 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2540 0 0 0 {name=l32 sig_type=std_logic lab=DVDD}
T {input pair, 12 um2 for 15 mV 3-sigma, lvt for VL up to 0.75 V} 2560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M2
L=0.75
W=16
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=DVDD}
T {input pair, 12 um2 for 15 mV 3-sigma, lvt for VL up to 0.75 V} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 260 0 0 {name=M3
L=0.5
W=24
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 230 0 0 {name=l37 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 340 260 0 0 {name=l38 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 380 290 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {mirror load, lvt and weak inversion to leave the pair headroom at VL = 0} 400 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 260 0 0 {name=M4
L=0.5
W=24
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 230 0 0 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 740 290 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {mirror load, lvt and weak inversion to leave the pair headroom at VL = 0} 760 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 260 0 0 {name=M6
L=0.15
W=48
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1100 230 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 260 0 0 {name=l46 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1100 290 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 260 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {second stage, lvt and wide so that n1 sits at the n1a level} 1120 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 0 {name=M7
L=0.5
W=24
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 290 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1420 260 0 0 {name=l50 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 1460 230 0 0 {name=l51 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1460 260 0 0 {name=l52 sig_type=std_logic lab=DVDD}
T {second stage load, 6 units, 120 uA} 1480 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 260 0 0 {name=RZ
W=1
L=19
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1800 230 0 0 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1800 290 0 0 {name=l54 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1780 260 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {nulling resistor, about 6.5 kohm, zero near 15 MHz} 1840 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 260 0 0 {name=CC model=cap_mim_m3_1 W=30 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 230 0 0 {name=l56 sig_type=std_logic lab=nz}
C {lab_pin.sym} 2160 290 0 0 {name=l57 sig_type=std_logic lab=OUT}
T {Miller capacitor, 1.6 pF, sets the code-1 crossover} 2200 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 260 0 0 {name=MOFF
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 230 0 0 {name=l58 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2500 260 0 0 {name=l59 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2540 290 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 260 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {holds the shunt gate at VSS when unbiased} 2560 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN1OFF
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l62 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 520 0 0 {name=l63 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 550 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {parks n1 when unbiased} 40 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=MRU
L=0.5
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 550 0 0 {name=l66 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 340 520 0 0 {name=l67 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 380 490 0 0 {name=l68 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 380 520 0 0 {name=l69 sig_type=std_logic lab=DVDD}
T {replica feed, one PMOS unit, 20 uA} 400 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MRP
L=0.15
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 490 0 0 {name=l70 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 700 520 0 0 {name=l71 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 740 550 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 520 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {shunt replica, W/20 at one unit, so vrep is the shunt VGS at the keep current} 760 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 520 0 0 {name=MCT
L=0.5
W=24
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 550 0 0 {name=l74 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1060 520 0 0 {name=l75 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 1100 490 0 0 {name=l76 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1100 520 0 0 {name=l77 sig_type=std_logic lab=DVDD}
T {clamp tail, 6 units, 120 uA, twice the input tail so that OUT settles at vrep} 1120 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 520 0 0 {name=MCA
L=0.5
W=16
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 550 0 0 {name=l82 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1780 520 0 0 {name=l83 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1820 490 0 0 {name=l84 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1820 520 0 0 {name=l85 sig_type=std_logic lab=DVDD}
T {clamp pair, senses OUT, lvt for headroom at ss_cold} 1840 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 520 0 0 {name=MCB
L=0.5
W=16
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2180 550 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 520 0 0 {name=l87 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2180 490 0 0 {name=l88 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2180 520 0 0 {name=l89 sig_type=std_logic lab=DVDD}
T {clamp pair, reference side at vrep} 2200 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 520 0 0 {name=MCM
L=0.5
W=8
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2540 490 0 0 {name=l90 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2500 520 0 0 {name=l91 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2540 550 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 520 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {clamp mirror, lvt to leave MCA in saturation} 2560 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MCN
L=0.5
W=8
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 0 {name=l94 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 780 0 0 {name=l95 sig_type=std_logic lab=cm}
C {lab_pin.sym} 20 810 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {clamp mirror, pulls n1 down while OUT is below vrep} 40 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 780 0 0 {name=MS
L=0.5
W=12
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 750 0 0 {name=l98 sig_type=std_logic lab=clamp_on}
C {lab_pin.sym} 340 780 0 0 {name=l99 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 380 810 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 780 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {copy of M1 at 1/2, 15 uA in regulation} 400 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 780 0 0 {name=MSR
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 810 0 0 {name=l102 sig_type=std_logic lab=clamp_on}
C {lab_pin.sym} 700 780 0 0 {name=l103 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 740 750 0 0 {name=l104 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 780 0 0 {name=l105 sig_type=std_logic lab=DVDD}
T {sense reference, about 5 uA, so the clamp is on while M1 carries under 10 uA} 760 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MSOFF
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 750 0 0 {name=l114 sig_type=std_logic lab=clamp_on}
C {lab_pin.sym} 1780 780 0 0 {name=l115 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 810 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 780 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {parks the sense node when unbiased} 1840 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 780 0 0 {name=MBA
L=1
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 810 0 0 {name=l118 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 2140 780 0 0 {name=l119 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 2180 750 0 0 {name=l120 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2180 780 0 0 {name=l121 sig_type=std_logic lab=DVDD}
T {bleed, about 1 uA, keeps n1a up while M1 is off, for a fast hand-over} 2200 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 780 0 0 {name=MBB
L=1
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 810 0 0 {name=l122 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2500 780 0 0 {name=l123 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 2540 750 0 0 {name=l124 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2540 780 0 0 {name=l125 sig_type=std_logic lab=DVDD}
T {bleed, matches MBA so that n1 sees no offset} 2560 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=MCE
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 490 0 0 {name=l78 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1420 520 0 0 {name=l79 sig_type=std_logic lab=clamp_on}
C {lab_pin.sym} 1460 550 0 0 {name=l80 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1460 520 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {clamp enable, in the mirror drain so the mirror keeps its ratio, and the pair and its tail never switch} 1480 565 0 0 0.15 0.15 {}
