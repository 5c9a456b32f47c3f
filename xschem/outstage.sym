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
L 4 -100 160 100 160 {}
L 4 -100 -10 -100 160 {}
L 4 100 -10 100 160 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=GP dir=in}
T {GP} -95 4 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=GPB dir=in}
T {GPB} -95 24 0 0 0.15 0.15 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=PC dir=in}
T {PC} -95 44 0 0 0.15 0.15 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=NC dir=in}
T {NC} -95 64 0 0 0.15 0.15 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=GN dir=in}
T {GN} -95 84 0 0 0.15 0.15 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=GNB dir=in}
T {GNB} -95 104 0 0 0.15 0.15 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=RING_K dir=inout}
T {RING_K} 95 4 0 1 0.15 0.15 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=YP dir=inout}
T {YP} 95 24 0 1 0.15 0.15 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=XN dir=inout}
T {XN} 95 44 0 1 0.15 0.15 {}
L 7 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=VDDH dir=inout}
T {VDDH} 95 64 0 1 0.15 0.15 {}
L 7 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=DVDD dir=inout}
T {DVDD} 95 84 0 1 0.15 0.15 {}
L 7 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=VL dir=inout}
T {VL} 95 104 0 1 0.15 0.15 {}
L 7 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=VSS dir=inout}
T {VSS} 95 124 0 1 0.15 0.15 {}
T {@symname} -40 165 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
