v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 80 100 80 {}
L 4 -100 -20 -100 80 {}
L 4 100 -20 100 80 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
L 4 -120 0 -100 0 {}
T {INP} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
L 4 -120 20 -100 20 {}
T {INN} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBN dir=in}
L 4 -120 40 -100 40 {}
T {VBN} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=LOOP_EN dir=in}
L 4 -120 60 -100 60 {}
T {LOOP_EN} -95 54 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
L 4 100 0 120 0 {}
T {OUT} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=DVDD dir=inout}
L 4 100 20 120 20 {}
T {DVDD} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 4 100 40 120 40 {}
T {VSS} 95 34 0 1 0.15 0.15 {}
