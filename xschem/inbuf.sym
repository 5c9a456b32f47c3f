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
B 5 -122.5 7.5 -117.5 12.5 {name=DIN dir=in}
T {DIN} -95 4 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=DPOST dir=in}
T {DPOST} -95 24 0 0 0.15 0.15 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=DRV_EN dir=in}
T {DRV_EN} -95 44 0 0 0.15 0.15 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=U dir=out}
T {U} 95 4 0 1 0.15 0.15 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=V dir=out}
T {V} 95 24 0 1 0.15 0.15 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=PDD dir=out}
T {PDD} 95 44 0 1 0.15 0.15 {}
L 7 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=TPL dir=out}
T {TPL} 95 64 0 1 0.15 0.15 {}
L 7 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=TNL dir=out}
T {TNL} 95 84 0 1 0.15 0.15 {}
L 7 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=DVDD dir=inout}
T {DVDD} 95 104 0 1 0.15 0.15 {}
L 7 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=VSS dir=inout}
T {VSS} 95 124 0 1 0.15 0.15 {}
T {@symname} -40 165 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
