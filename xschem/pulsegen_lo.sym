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
L 4 -100 80 100 80 {}
L 4 -100 -10 -100 80 {}
L 4 100 -10 100 80 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=UH dir=in}
T {UH} -95 4 0 0 0.15 0.15 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=NC dir=out}
T {NC} 95 4 0 1 0.15 0.15 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=VDDH dir=inout}
T {VDDH} 95 24 0 1 0.15 0.15 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=DVDD dir=inout}
T {DVDD} 95 44 0 1 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
