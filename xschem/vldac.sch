v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VLCODE0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VLCODE1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VLCODE2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VLCODE3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 200 0 0 {name=p6 lab=BIAS_EN}
C {opin.sym} -400 240 0 0 {name=p7 lab=DACOUT}
C {opin.sym} -400 280 0 0 {name=p8 lab=VREFM}
C {iopin.sym} -400 320 0 0 {name=p9 lab=DVDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIENP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=DVDD}
T {minimum inverter, drives the 200 um string switch} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MIENN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=BIAS_EN}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum inverter, drives the 200 um string switch} 400 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MIC0P
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=VLCODE0}
C {lab_pin.sym} 740 -30 0 0 {name=l11 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=DVDD}
T {minimum inverter, static, drives two select gates} 760 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MIC0N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=VLCODE0}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum inverter, static, drives two select gates} 1120 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MIC1P
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 1460 -30 0 0 {name=l19 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=DVDD}
T {minimum inverter, static, drives 12 tree gates} 1480 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MIC1N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {minimum inverter, static, drives 12 tree gates} 1840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MIC2P
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 30 0 0 {name=l25 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 2140 0 0 0 {name=l26 sig_type=std_logic lab=VLCODE2}
C {lab_pin.sym} 2180 -30 0 0 {name=l27 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2180 0 0 0 {name=l28 sig_type=std_logic lab=DVDD}
T {minimum inverter, static, drives six tree gates} 2200 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MIC2N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 -30 0 0 {name=l29 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 2500 0 0 0 {name=l30 sig_type=std_logic lab=VLCODE2}
C {lab_pin.sym} 2540 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {minimum inverter, static, drives six tree gates} 2560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MIC3P
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=VLCODE3}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=DVDD}
T {minimum inverter, static, drives three tree gates} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=MIC3N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 230 0 0 {name=l37 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 340 260 0 0 {name=l38 sig_type=std_logic lab=VLCODE3}
C {lab_pin.sym} 380 290 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum inverter, static, drives three tree gates} 400 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=MSW
L=0.15
W=200
nf=20
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 290 0 0 {name=l41 sig_type=std_logic lab=t24}
C {lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 230 0 0 {name=l43 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 740 260 0 0 {name=l44 sig_type=std_logic lab=DVDD}
T {string switch, about 50 ohm, 1 mV at code 15} 760 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 260 0 0 {name=R1
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1080 230 0 0 {name=l45 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1080 290 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 260 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 1120 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 260 0 0 {name=R2
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1440 230 0 0 {name=l48 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1440 290 0 0 {name=l49 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1420 260 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 1480 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 260 0 0 {name=R3
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1800 230 0 0 {name=l51 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1800 290 0 0 {name=l52 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1780 260 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 1840 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2160 260 0 0 {name=R4
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2160 230 0 0 {name=l54 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2160 290 0 0 {name=l55 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2140 260 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 2200 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2520 260 0 0 {name=R5
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2520 230 0 0 {name=l57 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2520 290 0 0 {name=l58 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2500 260 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 2560 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R6
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 490 0 0 {name=l60 sig_type=std_logic lab=t6}
C {lab_pin.sym} 0 550 0 0 {name=l61 sig_type=std_logic lab=t5}
C {lab_pin.sym} -20 520 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 40 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 520 0 0 {name=R7
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 360 490 0 0 {name=l63 sig_type=std_logic lab=t7}
C {lab_pin.sym} 360 550 0 0 {name=l64 sig_type=std_logic lab=t6}
C {lab_pin.sym} 340 520 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 400 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 520 0 0 {name=R8
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 720 490 0 0 {name=l66 sig_type=std_logic lab=t8}
C {lab_pin.sym} 720 550 0 0 {name=l67 sig_type=std_logic lab=t7}
C {lab_pin.sym} 700 520 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 760 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 520 0 0 {name=R9
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1080 490 0 0 {name=l69 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1080 550 0 0 {name=l70 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1060 520 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 1120 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 520 0 0 {name=R10
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1440 490 0 0 {name=l72 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1440 550 0 0 {name=l73 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1420 520 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 1480 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 520 0 0 {name=R11
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1800 490 0 0 {name=l75 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1800 550 0 0 {name=l76 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1780 520 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 1840 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2160 520 0 0 {name=R12
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2160 490 0 0 {name=l78 sig_type=std_logic lab=t12}
C {lab_pin.sym} 2160 550 0 0 {name=l79 sig_type=std_logic lab=t11}
C {lab_pin.sym} 2140 520 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 2200 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2520 520 0 0 {name=R13
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2520 490 0 0 {name=l81 sig_type=std_logic lab=t13}
C {lab_pin.sym} 2520 550 0 0 {name=l82 sig_type=std_logic lab=t12}
C {lab_pin.sym} 2500 520 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 2560 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R14
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 750 0 0 {name=l84 sig_type=std_logic lab=t14}
C {lab_pin.sym} 0 810 0 0 {name=l85 sig_type=std_logic lab=t13}
C {lab_pin.sym} -20 780 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 40 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 780 0 0 {name=R15
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 360 750 0 0 {name=l87 sig_type=std_logic lab=t15}
C {lab_pin.sym} 360 810 0 0 {name=l88 sig_type=std_logic lab=t14}
C {lab_pin.sym} 340 780 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 400 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 780 0 0 {name=R16
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 720 750 0 0 {name=l90 sig_type=std_logic lab=t16}
C {lab_pin.sym} 720 810 0 0 {name=l91 sig_type=std_logic lab=t15}
C {lab_pin.sym} 700 780 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 760 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 780 0 0 {name=R17
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1080 750 0 0 {name=l93 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1080 810 0 0 {name=l94 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1060 780 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 1120 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 780 0 0 {name=R18
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1440 750 0 0 {name=l96 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1440 810 0 0 {name=l97 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1420 780 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 1480 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 780 0 0 {name=R19
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1800 750 0 0 {name=l99 sig_type=std_logic lab=t19}
C {lab_pin.sym} 1800 810 0 0 {name=l100 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1780 780 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 1840 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2160 780 0 0 {name=R20
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2160 750 0 0 {name=l102 sig_type=std_logic lab=t20}
C {lab_pin.sym} 2160 810 0 0 {name=l103 sig_type=std_logic lab=t19}
C {lab_pin.sym} 2140 780 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 2200 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2520 780 0 0 {name=R21
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2520 750 0 0 {name=l105 sig_type=std_logic lab=t21}
C {lab_pin.sym} 2520 810 0 0 {name=l106 sig_type=std_logic lab=t20}
C {lab_pin.sym} 2500 780 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 2560 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R22
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 1010 0 0 {name=l108 sig_type=std_logic lab=t22}
C {lab_pin.sym} 0 1070 0 0 {name=l109 sig_type=std_logic lab=t21}
C {lab_pin.sym} -20 1040 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 40 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 1040 0 0 {name=R23
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 360 1010 0 0 {name=l111 sig_type=std_logic lab=t23}
C {lab_pin.sym} 360 1070 0 0 {name=l112 sig_type=std_logic lab=t22}
C {lab_pin.sym} 340 1040 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 400 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 1040 0 0 {name=R24
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 720 1010 0 0 {name=l114 sig_type=std_logic lab=t24}
C {lab_pin.sym} 720 1070 0 0 {name=l115 sig_type=std_logic lab=t23}
C {lab_pin.sym} 700 1040 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {unit, 1.7 kohm, 30 uA string, 1 um wide for matching} 760 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=ME1_0
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l118 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 20 1330 0 0 {name=l119 sig_type=std_logic lab=e1_0}
C {lab_pin.sym} 20 1300 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 40 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=ME1_1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1270 0 0 {name=l121 sig_type=std_logic lab=t2}
C {lab_pin.sym} 340 1300 0 0 {name=l122 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 380 1330 0 0 {name=l123 sig_type=std_logic lab=e1_0}
C {lab_pin.sym} 380 1300 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 400 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=ME1_2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1270 0 0 {name=l125 sig_type=std_logic lab=t4}
C {lab_pin.sym} 700 1300 0 0 {name=l126 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 740 1330 0 0 {name=l127 sig_type=std_logic lab=e1_1}
C {lab_pin.sym} 740 1300 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 760 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1300 0 0 {name=ME1_3
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 1270 0 0 {name=l129 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1060 1300 0 0 {name=l130 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 1100 1330 0 0 {name=l131 sig_type=std_logic lab=e1_1}
C {lab_pin.sym} 1100 1300 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1120 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=ME1_4
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 1270 0 0 {name=l133 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1420 1300 0 0 {name=l134 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1460 1330 0 0 {name=l135 sig_type=std_logic lab=e1_2}
C {lab_pin.sym} 1460 1300 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1480 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=ME1_5
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1270 0 0 {name=l137 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1780 1300 0 0 {name=l138 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 1820 1330 0 0 {name=l139 sig_type=std_logic lab=e1_2}
C {lab_pin.sym} 1820 1300 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1840 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1300 0 0 {name=ME1_6
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 1270 0 0 {name=l141 sig_type=std_logic lab=t12}
C {lab_pin.sym} 2140 1300 0 0 {name=l142 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 2180 1330 0 0 {name=l143 sig_type=std_logic lab=e1_3}
C {lab_pin.sym} 2180 1300 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 2200 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1300 0 0 {name=ME1_7
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 1270 0 0 {name=l145 sig_type=std_logic lab=t14}
C {lab_pin.sym} 2500 1300 0 0 {name=l146 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 2540 1330 0 0 {name=l147 sig_type=std_logic lab=e1_3}
C {lab_pin.sym} 2540 1300 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 2560 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=ME2_0
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 0 {name=l149 sig_type=std_logic lab=e1_0}
C {lab_pin.sym} -20 1560 0 0 {name=l150 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 20 1590 0 0 {name=l151 sig_type=std_logic lab=e2_0}
C {lab_pin.sym} 20 1560 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 40 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1560 0 0 {name=ME2_1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1530 0 0 {name=l153 sig_type=std_logic lab=e1_1}
C {lab_pin.sym} 340 1560 0 0 {name=l154 sig_type=std_logic lab=VLCODE2}
C {lab_pin.sym} 380 1590 0 0 {name=l155 sig_type=std_logic lab=e2_0}
C {lab_pin.sym} 380 1560 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 400 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=ME2_2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1530 0 0 {name=l157 sig_type=std_logic lab=e1_2}
C {lab_pin.sym} 700 1560 0 0 {name=l158 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 740 1590 0 0 {name=l159 sig_type=std_logic lab=e2_1}
C {lab_pin.sym} 740 1560 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 760 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1560 0 0 {name=ME2_3
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 1530 0 0 {name=l161 sig_type=std_logic lab=e1_3}
C {lab_pin.sym} 1060 1560 0 0 {name=l162 sig_type=std_logic lab=VLCODE2}
C {lab_pin.sym} 1100 1590 0 0 {name=l163 sig_type=std_logic lab=e2_1}
C {lab_pin.sym} 1100 1560 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1120 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1560 0 0 {name=ME3_0
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 1530 0 0 {name=l165 sig_type=std_logic lab=e2_0}
C {lab_pin.sym} 1420 1560 0 0 {name=l166 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1460 1590 0 0 {name=l167 sig_type=std_logic lab=e}
C {lab_pin.sym} 1460 1560 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1480 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=ME3_1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1530 0 0 {name=l169 sig_type=std_logic lab=e2_1}
C {lab_pin.sym} 1780 1560 0 0 {name=l170 sig_type=std_logic lab=VLCODE3}
C {lab_pin.sym} 1820 1590 0 0 {name=l171 sig_type=std_logic lab=e}
C {lab_pin.sym} 1820 1560 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1840 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1560 0 0 {name=MO1_0
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 1530 0 0 {name=l173 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2140 1560 0 0 {name=l174 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 2180 1590 0 0 {name=l175 sig_type=std_logic lab=o1_0}
C {lab_pin.sym} 2180 1560 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 2200 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1560 0 0 {name=MO1_1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 1530 0 0 {name=l177 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2500 1560 0 0 {name=l178 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 2540 1590 0 0 {name=l179 sig_type=std_logic lab=o1_0}
C {lab_pin.sym} 2540 1560 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 2560 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MO1_2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1790 0 0 {name=l181 sig_type=std_logic lab=t5}
C {lab_pin.sym} -20 1820 0 0 {name=l182 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 20 1850 0 0 {name=l183 sig_type=std_logic lab=o1_1}
C {lab_pin.sym} 20 1820 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 40 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1820 0 0 {name=MO1_3
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1790 0 0 {name=l185 sig_type=std_logic lab=t7}
C {lab_pin.sym} 340 1820 0 0 {name=l186 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 380 1850 0 0 {name=l187 sig_type=std_logic lab=o1_1}
C {lab_pin.sym} 380 1820 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 400 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=MO1_4
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1790 0 0 {name=l189 sig_type=std_logic lab=t9}
C {lab_pin.sym} 700 1820 0 0 {name=l190 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 740 1850 0 0 {name=l191 sig_type=std_logic lab=o1_2}
C {lab_pin.sym} 740 1820 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 760 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1820 0 0 {name=MO1_5
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 1790 0 0 {name=l193 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1060 1820 0 0 {name=l194 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 1100 1850 0 0 {name=l195 sig_type=std_logic lab=o1_2}
C {lab_pin.sym} 1100 1820 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1120 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1820 0 0 {name=MO1_6
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 1790 0 0 {name=l197 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1420 1820 0 0 {name=l198 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1460 1850 0 0 {name=l199 sig_type=std_logic lab=o1_3}
C {lab_pin.sym} 1460 1820 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1480 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1820 0 0 {name=MO1_7
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1790 0 0 {name=l201 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1780 1820 0 0 {name=l202 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 1820 1850 0 0 {name=l203 sig_type=std_logic lab=o1_3}
C {lab_pin.sym} 1820 1820 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1840 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1820 0 0 {name=MO2_0
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 1790 0 0 {name=l205 sig_type=std_logic lab=o1_0}
C {lab_pin.sym} 2140 1820 0 0 {name=l206 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 2180 1850 0 0 {name=l207 sig_type=std_logic lab=o2_0}
C {lab_pin.sym} 2180 1820 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 2200 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1820 0 0 {name=MO2_1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 1790 0 0 {name=l209 sig_type=std_logic lab=o1_1}
C {lab_pin.sym} 2500 1820 0 0 {name=l210 sig_type=std_logic lab=VLCODE2}
C {lab_pin.sym} 2540 1850 0 0 {name=l211 sig_type=std_logic lab=o2_0}
C {lab_pin.sym} 2540 1820 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 2560 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MO2_2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 0 {name=l213 sig_type=std_logic lab=o1_2}
C {lab_pin.sym} -20 2080 0 0 {name=l214 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 20 2110 0 0 {name=l215 sig_type=std_logic lab=o2_1}
C {lab_pin.sym} 20 2080 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 40 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2080 0 0 {name=MO2_3
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 2050 0 0 {name=l217 sig_type=std_logic lab=o1_3}
C {lab_pin.sym} 340 2080 0 0 {name=l218 sig_type=std_logic lab=VLCODE2}
C {lab_pin.sym} 380 2110 0 0 {name=l219 sig_type=std_logic lab=o2_1}
C {lab_pin.sym} 380 2080 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 400 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2080 0 0 {name=MO3_0
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 2050 0 0 {name=l221 sig_type=std_logic lab=o2_0}
C {lab_pin.sym} 700 2080 0 0 {name=l222 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 740 2110 0 0 {name=l223 sig_type=std_logic lab=o}
C {lab_pin.sym} 740 2080 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 760 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2080 0 0 {name=MO3_1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 2050 0 0 {name=l225 sig_type=std_logic lab=o2_1}
C {lab_pin.sym} 1060 2080 0 0 {name=l226 sig_type=std_logic lab=VLCODE3}
C {lab_pin.sym} 1100 2110 0 0 {name=l227 sig_type=std_logic lab=o}
C {lab_pin.sym} 1100 2080 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1120 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2080 0 0 {name=MP1_0
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 2050 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2080 0 0 {name=l230 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1460 2110 0 0 {name=l231 sig_type=std_logic lab=p1_0}
C {lab_pin.sym} 1460 2080 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1480 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2080 0 0 {name=MP1_1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2050 0 0 {name=l233 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1780 2080 0 0 {name=l234 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 1820 2110 0 0 {name=l235 sig_type=std_logic lab=p1_0}
C {lab_pin.sym} 1820 2080 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1840 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2080 0 0 {name=MP1_2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 2050 0 0 {name=l237 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2140 2080 0 0 {name=l238 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 2180 2110 0 0 {name=l239 sig_type=std_logic lab=p1_1}
C {lab_pin.sym} 2180 2080 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 2200 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2080 0 0 {name=MP1_3
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 2050 0 0 {name=l241 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2500 2080 0 0 {name=l242 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 2540 2110 0 0 {name=l243 sig_type=std_logic lab=p1_1}
C {lab_pin.sym} 2540 2080 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 2560 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MP1_4
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2310 0 0 {name=l245 sig_type=std_logic lab=t7}
C {lab_pin.sym} -20 2340 0 0 {name=l246 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 20 2370 0 0 {name=l247 sig_type=std_logic lab=p1_2}
C {lab_pin.sym} 20 2340 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 40 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2340 0 0 {name=MP1_5
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 2310 0 0 {name=l249 sig_type=std_logic lab=t9}
C {lab_pin.sym} 340 2340 0 0 {name=l250 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 380 2370 0 0 {name=l251 sig_type=std_logic lab=p1_2}
C {lab_pin.sym} 380 2340 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 400 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2340 0 0 {name=MP1_6
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 2310 0 0 {name=l253 sig_type=std_logic lab=t11}
C {lab_pin.sym} 700 2340 0 0 {name=l254 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 740 2370 0 0 {name=l255 sig_type=std_logic lab=p1_3}
C {lab_pin.sym} 740 2340 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 760 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2340 0 0 {name=MP1_7
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 2310 0 0 {name=l257 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1060 2340 0 0 {name=l258 sig_type=std_logic lab=VLCODE1}
C {lab_pin.sym} 1100 2370 0 0 {name=l259 sig_type=std_logic lab=p1_3}
C {lab_pin.sym} 1100 2340 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1120 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2340 0 0 {name=MP2_0
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 2310 0 0 {name=l261 sig_type=std_logic lab=p1_0}
C {lab_pin.sym} 1420 2340 0 0 {name=l262 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1460 2370 0 0 {name=l263 sig_type=std_logic lab=p2_0}
C {lab_pin.sym} 1460 2340 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1480 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2340 0 0 {name=MP2_1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2310 0 0 {name=l265 sig_type=std_logic lab=p1_1}
C {lab_pin.sym} 1780 2340 0 0 {name=l266 sig_type=std_logic lab=VLCODE2}
C {lab_pin.sym} 1820 2370 0 0 {name=l267 sig_type=std_logic lab=p2_0}
C {lab_pin.sym} 1820 2340 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 1840 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2340 0 0 {name=MP2_2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 2310 0 0 {name=l269 sig_type=std_logic lab=p1_2}
C {lab_pin.sym} 2140 2340 0 0 {name=l270 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 2180 2370 0 0 {name=l271 sig_type=std_logic lab=p2_1}
C {lab_pin.sym} 2180 2340 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 2200 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2340 0 0 {name=MP2_3
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 2310 0 0 {name=l273 sig_type=std_logic lab=p1_3}
C {lab_pin.sym} 2500 2340 0 0 {name=l274 sig_type=std_logic lab=VLCODE2}
C {lab_pin.sym} 2540 2370 0 0 {name=l275 sig_type=std_logic lab=p2_1}
C {lab_pin.sym} 2540 2340 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 2560 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MP3_0
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2570 0 0 {name=l277 sig_type=std_logic lab=p2_0}
C {lab_pin.sym} -20 2600 0 0 {name=l278 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 20 2630 0 0 {name=l279 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 2600 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 40 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2600 0 0 {name=MP3_1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 2570 0 0 {name=l281 sig_type=std_logic lab=p2_1}
C {lab_pin.sym} 340 2600 0 0 {name=l282 sig_type=std_logic lab=VLCODE3}
C {lab_pin.sym} 380 2630 0 0 {name=l283 sig_type=std_logic lab=p}
C {lab_pin.sym} 380 2600 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {tree switch, about 7 kohm at the 0.75 V tap at ss_cold, drives a gate only} 400 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2600 0 0 {name=MDE
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 2570 0 0 {name=l285 sig_type=std_logic lab=e}
C {lab_pin.sym} 700 2600 0 0 {name=l286 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 740 2630 0 0 {name=l287 sig_type=std_logic lab=DACOUT}
C {lab_pin.sym} 740 2600 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {bit 0 select into the op-amp gate, 7 kohm like the tree} 760 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2600 0 0 {name=MDO
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 2570 0 0 {name=l289 sig_type=std_logic lab=o}
C {lab_pin.sym} 1060 2600 0 0 {name=l290 sig_type=std_logic lab=VLCODE0}
C {lab_pin.sym} 1100 2630 0 0 {name=l291 sig_type=std_logic lab=DACOUT}
C {lab_pin.sym} 1100 2600 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {bit 0 select into the op-amp gate, 7 kohm like the tree} 1120 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2600 0 0 {name=MRE
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 2570 0 0 {name=l293 sig_type=std_logic lab=e}
C {lab_pin.sym} 1420 2600 0 0 {name=l294 sig_type=std_logic lab=VLCODE0}
C {lab_pin.sym} 1460 2630 0 0 {name=l295 sig_type=std_logic lab=VREFM}
C {lab_pin.sym} 1460 2600 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {bit 0 select into the precharge comparator gate, 7 kohm like the tree} 1480 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=MRP
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2570 0 0 {name=l297 sig_type=std_logic lab=p}
C {lab_pin.sym} 1780 2600 0 0 {name=l298 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 1820 2630 0 0 {name=l299 sig_type=std_logic lab=VREFM}
C {lab_pin.sym} 1820 2600 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {bit 0 select into the precharge comparator gate, 7 kohm like the tree} 1840 2645 0 0 0.15 0.15 {}
