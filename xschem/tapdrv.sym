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
L 4 -100 100 100 100 {}
L 4 -100 -10 -100 100 {}
L 4 100 -10 100 100 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=A dir=in}
T {A} -95 4 0 0 0.15 0.15 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=Y dir=out}
T {Y} 95 4 0 1 0.15 0.15 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=YB dir=out}
T {YB} 95 24 0 1 0.15 0.15 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=VHI dir=inout}
T {VHI} 95 44 0 1 0.15 0.15 {}
L 7 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=VLO dir=inout}
T {VLO} 95 64 0 1 0.15 0.15 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
