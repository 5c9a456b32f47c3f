v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 240 100 240 {}
L 4 -100 -10 -100 240 {}
L 4 100 -10 100 240 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=TP dir=in}
T {TP} -95 4 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=TN dir=in}
T {TN} -95 24 0 0 0.15 0.15 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=TNB dir=in}
T {TNB} -95 44 0 0 0.15 0.15 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=EQP0 dir=in}
T {EQP0} -95 64 0 0 0.15 0.15 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=EQP1 dir=in}
T {EQP1} -95 84 0 0 0.15 0.15 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=EQP2 dir=in}
T {EQP2} -95 104 0 0 0.15 0.15 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=EQP3 dir=in}
T {EQP3} -95 124 0 0 0.15 0.15 {}
L 7 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=EQN0 dir=in}
T {EQN0} -95 144 0 0 0.15 0.15 {}
L 7 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=EQN1 dir=in}
T {EQN1} -95 164 0 0 0.15 0.15 {}
L 7 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=EQN2 dir=in}
T {EQN2} -95 184 0 0 0.15 0.15 {}
L 7 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=EQN3 dir=in}
T {EQN3} -95 204 0 0 0.15 0.15 {}
L 7 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=VBN dir=in}
T {VBN} -95 224 0 0 0.15 0.15 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=YP dir=inout}
T {YP} 95 4 0 1 0.15 0.15 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=XN dir=inout}
T {XN} 95 24 0 1 0.15 0.15 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=VDDH dir=inout}
T {VDDH} 95 44 0 1 0.15 0.15 {}
L 7 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=DVDD dir=inout}
T {DVDD} 95 64 0 1 0.15 0.15 {}
L 7 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=VL dir=inout}
T {VL} 95 84 0 1 0.15 0.15 {}
L 7 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=VSS dir=inout}
T {VSS} 95 104 0 1 0.15 0.15 {}
T {@symname} -40 245 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
