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
L 4 -100 140 100 140 {}
L 4 -100 -10 -100 140 {}
L 4 100 -10 100 140 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=GNB dir=in}
T {GNB} -95 4 0 0 0.15 0.15 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=NC dir=out}
T {NC} 95 4 0 1 0.15 0.15 {}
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
B 5 117.5 87.5 122.5 92.5 {name=VSS dir=inout}
T {VSS} 95 84 0 1 0.15 0.15 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
